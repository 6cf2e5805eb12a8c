"""Run one bench deck at any process and temperature, outside sign-off, and print its figures."""

import argparse
import math
import re
import sys
from pathlib import Path

from krespike import impedance, post, settle, spice
from krespike.measure import MeasureError
from krespike.rawfile import RawFileError

BENCHES = spice.ROOT / "benches"
BLOCK_CHECKS = "blocks/"
CORE_INCLUDE = ".include circuits/krespike_ota_core.sp"
PARAMETER_NAME = re.compile(r"[a-z_][a-z0-9_]*", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?", re.IGNORECASE)


def deck_text(bench):
    path = BENCHES / f"{bench}.sp"
    if not path.is_file():
        raise spice.SpiceError(f"{path}: no such bench deck")
    text = path.read_text()
    lines = text.splitlines()
    if not lines or not lines[0].strip():
        raise spice.SpiceError(f"{path}: empty, or no title line")
    return path, lines


def scaled_reference(lines, scale, path):
    """Set the reference-current scale of the bench's channel instance."""
    instances = [index for index, line in enumerate(lines) if line.split()[-1:] == ["krespike_bench_site"]]
    if not instances:
        raise spice.SpiceError(f"{path}: no krespike_bench_site instance to scale iref in")
    lines = list(lines)
    for index in instances:
        lines[index] = f"{lines[index]} iscale={scale:g}"
    return lines


def with_core(lines, netlist, path):
    """Deck lines with an extracted netlist of the OTA core included in place of its schematic."""
    places = [index for index, line in enumerate(lines) if line.strip() == CORE_INCLUDE]
    if not places:
        raise spice.SpiceError(f"{path}: no line '{CORE_INCLUDE}' to put the extracted core in place of")
    lines = list(lines)
    for index in places:
        lines[index] = f'.include "{netlist}"'
    return lines


def run_label(corner, passives=False, iref_scale=None, mismatch=False, seed=1):
    """Folder name of one run, distinct for every corner, reference scale and mismatch seed."""
    label = f"{corner['process']}_{corner['vdd']:g}v_{corner['temp']:g}c"
    if passives:
        label += f"_{corner['passives']}"
    if iref_scale is not None:
        label += f"_iref{iref_scale:g}"
    if mismatch:
        label += f"_seed{int(seed)}"
    return label


def included_files(lines, path):
    """Files that the deck's .include lines name, relative ones from the project root as ngspice finds them."""
    found = []
    for line in lines:
        match = INCLUDE.match(line)
        if not match:
            continue
        name = Path(match.group(1))
        name = name if name.is_absolute() else spice.ROOT / name
        if not name.is_file():
            raise spice.SpiceError(f"{path}: included file {match.group(1)} is missing")
        found.append(name)
    return found


def uses_parameter(lines, name, path, seen=None):
    """Whether the deck or a file that it includes uses the parameter inside braces."""
    pattern = re.compile(r"\{[^}]*\b" + re.escape(name) + r"\b[^}]*\}", re.IGNORECASE)
    if any(pattern.search(line) for line in lines if not line.lstrip().startswith("*")):
        return True
    seen = set() if seen is None else seen
    for included in included_files(lines, path):
        if included in seen:
            continue
        seen.add(included)
        if uses_parameter(included.read_text(errors="replace").splitlines(), name, included, seen):
            return True
    return False


def parameter_text(name, value, path):
    if not PARAMETER_NAME.fullmatch(str(name)):
        raise spice.SpiceError(f"{path}: '{name}' is not a parameter name")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise spice.SpiceError(f"{path}: parameter {name} must be a finite number, not {value!r}")
    return f".param {name}={value:d}" if isinstance(value, int) else f".param {name}={value:.9g}"


def with_params(lines, params, path):
    """Set deck parameters after the deck's own defaults, as sign-off sets a row's parameters.

    ngspice keeps the last .param of a name, so the lines go just before the last .end, in name order."""
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise spice.SpiceError(f"{path}: no .end line")
    settings = []
    for name in sorted(params):
        text = parameter_text(name, params[name], path)
        if not uses_parameter(lines, name, path):
            raise spice.SpiceError(f"{path}: the deck never uses {{{name}}}")
        settings.append(text)
    return lines[:ends[-1]] + settings + lines[ends[-1]:]


def with_gain_low(lines, gain_low, path):
    """Set the gain setting after the deck's own default."""
    return with_params(lines, {"gain_low": int(gain_low)}, path)


def params_label(params):
    """Folder suffix of a parameter set, the same in any order. gain_low keeps its 34db suffix."""
    label = ""
    for name in sorted(params):
        if name == "gain_low":
            label += "_34db" if params[name] else ""
        else:
            label += f"_{name}{params[name]:g}"
    return label


def merged_params(params, gain_low):
    params = dict(params or {})
    if gain_low is not None:
        if params.get("gain_low", gain_low) != gain_low:
            raise spice.SpiceError(f"gain_low is set to both {gain_low} and {params['gain_low']}")
        params["gain_low"] = gain_low
    return params


def run(bench, process, temp=None, vdd=None, folder=None, iref_scale=None, passives=None, mismatch=False, seed=1,
        gain_low=None, core=None, params=None):
    params = merged_params(params, gain_low)
    corner = spice.corner(process, temp=temp, vdd=vdd, passives=passives)
    path, lines = deck_text(bench)
    if core is not None:
        lines = with_core(lines, core, path)
    if iref_scale is not None:
        lines = scaled_reference(lines, iref_scale, path)
    if params:
        lines = with_params(lines, params, path)
    header = spice.header(corner["process"], corner["vdd"], corner["temp"], corner["passives"], mismatch, seed)
    deck = "\n".join([lines[0], header] + lines[1:]) + "\n"
    label = run_label(corner, passives is not None, iref_scale, mismatch, seed) + params_label(params)
    folder = Path(folder) if folder else spice.ROOT / "build" / "bench" / bench / label
    log = spice.run(deck, folder)
    found = spice.figures(log)

    # Block checks print every figure from the deck and have no post script
    if bench in settle.BENCHES:
        found.update(settle.figures(bench, folder))
    elif bench == "impedance":
        found.update(impedance.figures(folder))
    elif not bench.startswith(BLOCK_CHECKS):
        found.update(post.figures(bench, folder))
    return corner, found


def parameter(text):
    name, sign, value = text.partition("=")
    try:
        number = float(value)
    except ValueError:
        number = math.nan
    if not sign or not PARAMETER_NAME.fullmatch(name.strip()) or not math.isfinite(number):
        raise argparse.ArgumentTypeError(f"'{text}' is not NAME=NUMBER")
    return name.strip(), number


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("--corner", default="tt", help="process corner of the locked limits: tt, ss or ff")
    parser.add_argument("--temp", type=float, help="temperature in C, in place of the corner's")
    parser.add_argument("--vdd", type=float, help="supply in V, in place of the corner's")
    parser.add_argument("--iref-scale", type=float, help="reference current as a share of nominal, for example 0.9")
    parser.add_argument("--passives", help="passive corner in place of the corner's: typ, bcs or wcs")
    parser.add_argument("--gain-low", type=int, choices=(0, 1), help="1 for the 34 dB setting")
    parser.add_argument("--param", action="append", default=[], type=parameter, metavar="NAME=VALUE",
                        help="deck parameter, for example site_rseal=300e3, repeatable")
    args = parser.parse_args(argv)
    try:
        corner, found = run(args.bench, args.corner, args.temp, args.vdd, iref_scale=args.iref_scale,
                            passives=args.passives, gain_low=args.gain_low, params=dict(args.param))
    except (spice.SpiceError, post.PostError, MeasureError, RawFileError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    settings = "".join(f", {name} = {value:g}" for name, value in args.param)
    print(f"# {args.bench} at {corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, "
          f"{corner['passives']} passives, iref x{args.iref_scale or 1:g}, {34 if args.gain_low else 40} dB"
          f"{settings}, schematic")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
