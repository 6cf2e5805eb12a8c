import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

from krespike import flow, gatenetlist

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "array_gates"
DECK = ROOT / "benches" / "array.sp"
COSIM = ROOT / "benches" / "sequencer_cosim.sp"
CONFIG = ROOT / "signoff" / "krespikeamp.toml"
NOTE = ROOT / "doc" / "array_gates.md"
MINUTES = 1440

# The flow's gate netlist in place of the RTL, pin for pin in the order of the d_cosim subcircuit. Its
# cells need an analog clock, whose phase is that of the digital one, and the ADC model still takes the
# digital clock through a bridge.
PORTS = [*gatenetlist.PORTS, "vdd", "vss"]


def spice_lines(words, width=100):
    """Words as a SPICE line with continuation lines of at most about width characters."""
    lines = [words[0]]
    for word in words[1:]:
        if len(lines[-1]) + 1 + len(word) > width:
            lines.append("+")
        lines[-1] += " " + word
    return "\n".join(lines) + "\n"


GATE_SEQUENCER = (".include build/array_gates/krespike_sequencer_gates.sp\n"
                  + spice_lines([".subckt", "krespike_sequencer", *PORTS])
                  + spice_lines(["Xgates", *PORTS, gatenetlist.SUBCKT])
                  + ".ends krespike_sequencer\n")

REPLACEMENTS = (
    (".include benches/sequencer_cosim.sp\n", GATE_SEQUENCER),
    ('.model krespike_sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/krespike_sequencer.vvp"]\n',
     ""),
    ("Aclock 0 clk krespike_bench_clock\n",
     "vclk clk 0 pulse({vdd} 0 312.5n 100p 100p 312.4n 625n)\n"
     "Aclock [clk] [clock_d] krespike_bench_clock_in\n"
     ".model krespike_bench_clock_in adc_bridge(in_low={vdd/2} in_high={vdd/2})\n"),
    ("Xadc line held sample clk adc_vdd 0 krespike_bench_adc\n",
     "Xadc line held sample clock_d adc_vdd 0 krespike_bench_adc\n"),
)


class GatesError(RuntimeError):
    pass


def subckt_ports(text, name, source):
    """Ports of the one .subckt name in a SPICE text."""
    joined = re.sub(r"\n\+", " ", text)
    found = [line.split()[2:] for line in joined.splitlines() if line.split()[:2] == [".subckt", name]]
    if len(found) != 1:
        raise GatesError(f"{source}: expected one .subckt {name}, found {len(found)}")
    return [word for word in found[0] if "=" not in word]


def check_ports(text, source):
    """The d_cosim subcircuit must have the gate netlist's ports in the same order."""
    ports = subckt_ports(text, "krespike_sequencer", source)
    if ports != PORTS:
        raise GatesError(f"{source}: krespike_sequencer has ports {' '.join(ports)}, "
                         f"the gate netlist {' '.join(PORTS)}")


def inline_benches(text, source):
    """The deck with every bench file that it includes written out in place, but the d_cosim subcircuit,
    so that lines in a shared part of the array decks can be replaced too."""
    def expand(match):
        path = ROOT / match.group(1)
        if not path.is_file():
            raise GatesError(f"{source}: included {match.group(1)} is missing")
        return path.read_text().rstrip("\n") + "\n"

    return re.sub(r"^\.include (benches/(?!sequencer_cosim\.sp\n)\S+)\n", expand, text, flags=re.MULTILINE)


def gate_deck(text, source):
    """The array deck with the sequencer's gate netlist in place of its RTL."""
    text = inline_benches(text, source)
    for old, new in REPLACEMENTS:
        if text.count(old) != 1:
            raise GatesError(f"{source}: expected one line '{old.splitlines()[0]}', found {text.count(old)}")
        text = text.replace(old, new)
    text = re.sub(r"^\.model krespike_bench_clock d_osc.*\n", "", text, count=1, flags=re.MULTILINE)
    return text


def gate_config(text, source, deck):
    """The sign-off configuration with the array bench on the gate deck and time for it."""
    pattern = re.compile(r'(name = "array"\ndeck = )"benches/array.sp"(\npost = [^\n]*\nminutes = )\d+')
    if len(pattern.findall(text)) != 1:
        raise GatesError(f"{source}: no array bench with its deck, post and minutes in that order")
    return pattern.sub(rf'\g<1>"{deck}"\g<2>{MINUTES}', text)


def figures(output):
    """name=value pairs of signoff sim's summary line of the array bench."""
    for line in output.splitlines():
        if line.startswith("array ") and ":" in line:
            pairs = re.findall(r"([a-z0-9_]+)=(-?[0-9.e+-]+)", line.split(":", 1)[1])
            if pairs:
                return {name: float(value) for name, value in pairs}
    return {}


def main(argv=None):
    parser = argparse.ArgumentParser(description="The array bench on the flow's gate netlist of the sequencer.")
    parser.add_argument("--corner", default="tt_1v20_37C")
    arguments = parser.parse_args(argv)
    netlist = flow.folders(ROOT / "build" / "flow")["results"] / "6_final.v"
    try:
        if not netlist.is_file():
            raise GatesError(f"{netlist}: missing, run make flow first")
        check_ports(COSIM.read_text(), COSIM)
        FOLDER.mkdir(parents=True, exist_ok=True)
        cells = FOLDER / "krespike_sequencer_gates.sp"
        converted = subprocess.run([sys.executable, "-m", "krespike.gatenetlist", str(netlist), "-o", str(cells)],
                                   capture_output=True, text=True, cwd=ROOT)
        if converted.returncode != 0:
            raise GatesError(f"gatenetlist failed: {converted.stderr.strip()}")
        deck = FOLDER / "array_gates.sp"
        deck.write_text(gate_deck(DECK.read_text(), DECK))
        config = FOLDER / "krespikeamp_gates.toml"
        config.write_text(gate_config(CONFIG.read_text(), CONFIG, deck.relative_to(ROOT)))
    except (GatesError, OSError) as error:
        print(f"arraygates: {error}", file=sys.stderr)
        return 1

    described = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True, cwd=ROOT)
    commit = described.stdout.strip() or "unknown (git describe failed)"
    start = time.monotonic()
    command = ["signoff", "sim", str(config.relative_to(ROOT)), "array", "--corner", arguments.corner,
               "--out", str((FOLDER / "run").relative_to(ROOT))]
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    minutes = (time.monotonic() - start) / 60
    (FOLDER / "signoff.log").write_text(done.stdout + done.stderr)
    found = figures(done.stdout)
    lines = ["# Array bench on the sequencer's gate netlist", "",
             "Generated by `make array-gates` (krespike/arraygates.py), which replaces the sequencer's RTL in",
             "benches/array.sp by the flow's 6_final.v in the kit's standard cells and runs",
             f"`{' '.join(command)}`.", "",
             f"- commit: {commit}",
             f"- corner: {arguments.corner}",
             f"- wall time: {minutes:.1f} min",
             f"- signoff sim exit status: {done.returncode}"]
    if found:
        lines += ["", "| figure | value |", "|---|---|"] + [f"| {name} | {value:.6g} |" for name, value in found.items()]
    else:
        last = [line for line in (done.stdout + done.stderr).splitlines() if line.strip()][-3:]
        lines += ["", "The run gave no figures. Its last lines:", ""] + [f"    {line}" for line in last]
    NOTE.write_text("\n".join(lines) + "\n")
    print(f"wrote {NOTE.relative_to(ROOT)} ({minutes:.1f} min)")
    return 0 if found and done.returncode == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
