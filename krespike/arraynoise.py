import os
import re
import sys
from pathlib import Path

import numpy as np

from krespike import array, post, spice
from krespike.post import PostError
from krespike.rawfile import RawFileError, read_raw

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "array_noise.sp"
CLOSED = "Vsel0 sel0 vss {vdd}\n"
SETTLE_OPEN = "Vsettle settle vss 0\n"
SETTLE_HELD = "Vsettle settle vss {vdd}\n"
SETTLE_NODES = re.compile(r"xarray\.(settle|inp_gate|inn_gate|xsettle\.)")   # settle's drive, which the second run moves


class ArrayNoiseError(RuntimeError):
    pass


def environment():
    """Header, netlist and work folder that sign-off gives the command."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            raise ArrayNoiseError(f"${name} is not set")
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file() or not path.read_text().strip():
            raise ArrayNoiseError(f"{path}: missing or empty")
    return header, netlist, Path(os.environ["SIGNOFF_DIR"])


def cells_of(netlist):
    return set(re.findall(r"^\.subckt\s+(\S+)", netlist.read_text(), flags=re.MULTILINE | re.IGNORECASE))


def body(text, cells, source, needed_lines=(CLOSED, SETTLE_OPEN)):
    """The deck's lines after its title, with the blocks that the netlist defines left out."""
    lines = text.splitlines()
    for needed in needed_lines:
        if not lines or needed not in text:
            raise ArrayNoiseError(f"{source}: no title or no line '{needed.strip()}'")
    kept = []
    for line in lines[1:]:
        included = re.match(r"\.include\s+(\S+)\s*$", line)
        if included:
            path = ROOT / included.group(1)
            if not path.is_file():
                raise ArrayNoiseError(f"{source}: included file {path} is missing")
            if path.stem in cells:
                continue
            line = f'.include "{path}"'
        elif line.strip().lower() == ".end":
            continue
        kept.append(line)
    return "\n".join(kept) + "\n"


def nodesets(path, leave_out=SETTLE_NODES):
    """A .nodeset line for every node voltage of an operating-point raw file, but those of leave_out."""
    try:
        plot = read_raw(path)[0]
    except (RawFileError, IndexError) as error:
        raise ArrayNoiseError(f"{path}: no operating point ({error})") from error
    lines = []
    for key, name in zip(plot.variables, plot.names):
        node = post.bare(name)
        if plot.types.get(key) != "voltage" or "#" in node or not name.lower().startswith("v("):
            continue
        if leave_out.match(node):
            continue
        value = float(np.real(plot.vectors[key][0]))
        lines.append(f".nodeset v({node})={value:.9g}")
    if not lines:
        raise ArrayNoiseError(f"{path}: no node voltages")
    return "\n".join(lines) + "\n"


def run():
    header, netlist, folder = environment()
    text = body(DECK.read_text(), cells_of(netlist), DECK)
    start = f'{DECK.name}\n.include "{header}"\n.include "{netlist}"\n'
    control = re.compile(r"^\.control\n(?:(?!\.endc).*\n)*?op\n(?:.*\n)*?\.endc\n", re.MULTILINE)
    if len(control.findall(text)) != 1:
        raise ArrayNoiseError(f"{DECK}: expected one .control block that starts with op")

    # Settle held, every site's inputs tied by its gates, where Newton converges at every corner. With
    # settle released from the start, gmin and source stepping failed at ss.
    held = control.sub(".control\nop\nwrite held_op.raw all\n.endc\n", text.replace(SETTLE_OPEN, SETTLE_HELD))
    spice.run(start + held + ".end\n", folder, "held", init=False)

    # Settle released, started from the held point but for settle's own drive
    (folder / "nodeset.sp").write_text(nodesets(folder / "held_op.raw"))
    released = text.replace(".control\n", f'.include "{folder / "nodeset.sp"}"\n.control\n', 1)
    return spice.run(start + released + ".end\n", folder, "released", init=False)


def command(label, measured):
    """Print the figures that measured() returns, or its error, as a sign-off command does."""
    try:
        found = measured()
    except (ArrayNoiseError, spice.SpiceError, PostError, RawFileError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        if not np.isfinite(value):
            print(f"{label}: figure {name} is not finite ({value})", file=sys.stderr)
            return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


def main():
    def measured():
        log = run()
        return array.noise(environment()[2], log)
    return command("arraynoise", measured)


if __name__ == "__main__":
    sys.exit(main())
