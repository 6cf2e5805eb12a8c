import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "rtl" / "krespike_sequencer.sv"

# Testbench, figure that it prints
TESTS = {
    "bench": (ROOT / "rtl" / "tb" / "krespike_sequencer_tb.sv", "failures"),
    "reset": (ROOT / "rtl" / "tb" / "krespike_sequencer_reset_tb.sv", "unknown_outputs"),
}


class SequencerError(RuntimeError):
    pass


def count(text, name, source):
    """The count printed once as 'name = N'."""
    found = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if not found:
        raise SequencerError(f"{source}: no line '{name} = N'")
    if len(found) > 1:
        raise SequencerError(f"{source}: {len(found)} lines of {name}, not one")
    match = re.fullmatch(rf"{name} = (\d+)", found[0])
    if not match:
        raise SequencerError(f"{source}: unreadable line '{found[0]}'")
    return int(match.group(1))


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise SequencerError(f"{name} is not on PATH")
    return path


def tail(text, lines=5):
    return " | ".join(text.strip().splitlines()[-lines:])


def run_test(folder, name, design, testbench, figure):
    """Compile the design with one testbench, simulate it, and read its figure."""
    for path in (design, testbench):
        if not Path(path).is_file():
            raise SequencerError(f"{path}: missing")
    program = folder / f"{name}.vvp"
    program.unlink(missing_ok=True)

    compiled = subprocess.run([tool("iverilog"), "-g2012", "-o", str(program), str(design), str(testbench)],
                              capture_output=True, text=True)
    (folder / f"{name}_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not program.is_file():
        raise SequencerError(f"{testbench}: iverilog failed ({tail(compiled.stdout + compiled.stderr)})")

    simulated = subprocess.run([tool("vvp"), "-n", str(program)], capture_output=True, text=True, cwd=folder)
    log = folder / f"{name}.log"
    log.write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise SequencerError(f"{log}: vvp exited with {simulated.returncode} ({tail(simulated.stdout + simulated.stderr)})")
    return count(simulated.stdout, figure, log)


def work_folder(given):
    if given is not None:
        folder = Path(given).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    else:
        raise SequencerError("no work folder: give one, or run under sign-off with $SIGNOFF_DIR set")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m krespike.sequencer",
        description="Run the sequencer's testbench and reset test in Icarus and print their counts.")
    parser.add_argument("folder", nargs="?", help="work folder outside sign-off, in place of $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    try:
        folder = work_folder(args.folder)
        found = {figure: run_test(folder, name, DESIGN, testbench, figure)
                 for name, (testbench, figure) in TESTS.items()}
    except (SequencerError, OSError) as error:
        print(f"sequencer: {error}", file=sys.stderr)
        return 1
    for figure, value in found.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
