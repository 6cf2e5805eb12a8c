"""Run one bench deck at any process and temperature, outside sign-off, and print its figures."""

import argparse
import sys
from pathlib import Path

from krespike import post, spice
from krespike.measure import MeasureError
from krespike.rawfile import RawFileError

BENCHES = spice.ROOT / "benches"


def deck_text(bench):
    path = BENCHES / f"{bench}.sp"
    if not path.is_file():
        raise spice.SpiceError(f"{path}: no such bench deck")
    text = path.read_text()
    lines = text.splitlines()
    if not lines or not lines[0].strip():
        raise spice.SpiceError(f"{path}: empty, or no title line")
    return path, lines


def run(bench, process, temp=None, vdd=None, folder=None):
    corner = spice.corner(process, temp=temp, vdd=vdd)
    path, lines = deck_text(bench)
    header = spice.header(corner["process"], corner["vdd"], corner["temp"], corner["passives"])
    deck = "\n".join([lines[0], header] + lines[1:]) + "\n"
    label = f"{corner['process']}_{corner['vdd']:g}v_{corner['temp']:g}c"
    folder = Path(folder) if folder else spice.ROOT / "build" / "bench" / bench / label
    log = spice.run(deck, folder)
    found = spice.figures(log)
    found.update(post.figures(bench, folder))
    return corner, found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("--corner", default="tt", help="process corner of the locked limits: tt, ss or ff")
    parser.add_argument("--temp", type=float, help="temperature in C, in place of the corner's")
    parser.add_argument("--vdd", type=float, help="supply in V, in place of the corner's")
    args = parser.parse_args(argv)
    try:
        corner, found = run(args.bench, args.corner, args.temp, args.vdd)
    except (spice.SpiceError, post.PostError, MeasureError, RawFileError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    print(f"# {args.bench} at {corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, "
          f"{corner['passives']} passives, schematic")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
