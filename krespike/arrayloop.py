import re
import sys
from pathlib import Path

import numpy as np

from krespike import array, arraynoise, measure, post, spice
from krespike.arraynoise import ArrayNoiseError
from krespike.measure import MeasureError
from krespike.post import PostError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "array_follower_loop.sp"
ARRAY = ROOT / "circuits" / "krespike_array.sp"
ARRAY_INCLUDE = ".include circuits/krespike_array.sp"
SETTLE_HELD = ("Vsettle settle vss {vdd}\n", "Vsettle_inn settle_inn vss {vdd}\n")
MIDRAIL = re.compile(r"^\.subckt\s+krespike_midrail\s.*?^\.ends\b[^\n]*\n", re.MULTILINE | re.DOTALL | re.IGNORECASE)
FOLLOWER = re.compile(r"^XF1\s+tap\s+vref\s+vref\s+vbn\s+vdd\s+vss\s+krespike_midrail_follower\b.*$",
                      re.MULTILINE | re.IGNORECASE)
SPLIT = "krespike_midrail_split"
# Each loop: the array's line that closes it, the line that opens it at fb_open, and the rail it drives
LOOPS = {
    "vref": ("Xmidrail vref vbn vdd vss krespike_midrail", f"Xmidrail vref fb_open vbn vdd vss {SPLIT}", "vref"),
    "foot": ("Xfoot vref vfoot vfoot vbn vdd vss krespike_foot_follower",
             "Xfoot vref fb_open vfoot vbn vdd vss krespike_foot_follower", "vfoot"),
}
STEP_V = 1e-3                  # step at the break, small enough that no site's output leaves its linear range
STEP_AT_S = 20e-6
SETTLED_SPAN_S = 100e-6        # the rail is read over this span at the end of the step run
SETTLED_SHARE = 0.02           # of the step, the largest ring left in that span


def one(pattern, text, source, what):
    found = pattern.findall(text)
    if len(found) != 1:
        raise ArrayNoiseError(f"{source}: expected one {what}, found {len(found)}")
    return found[0]


def split_midrail(netlist_text, source):
    """The netlist's krespike_midrail with its follower's feedback gate on a port of its own, fb."""
    block = one(MIDRAIL, netlist_text, source, "krespike_midrail subcircuit")
    one(FOLLOWER, block, source, "follower XF1 closed on vref inside krespike_midrail")
    block = FOLLOWER.sub("XF1 tap fb vref vbn vdd vss krespike_midrail_follower", block)
    block = re.sub(r"^(\.subckt\s+)krespike_midrail\s+vref\b", rf"\g<1>{SPLIT} vref fb", block, flags=re.IGNORECASE)
    if not block.lower().startswith(f".subckt {SPLIT} vref fb"):
        raise ArrayNoiseError(f"{source}: krespike_midrail does not start with its port vref")
    return re.sub(r"^(\.ends\s+)krespike_midrail\b", rf"\g<1>{SPLIT}", block, flags=re.MULTILINE | re.IGNORECASE)


def split_array(array_text, source, loop):
    """The array with one rail's follower loop opened at fb_open, where the injection sources sit."""
    closed, opened, rail = LOOPS[loop]
    line = re.compile("^" + r"\s+".join(map(re.escape, closed.split())) + r"\s*$", re.MULTILINE | re.IGNORECASE)
    one(line, array_text, source, f"line '{closed}'")
    sources = (f"Vinject {rail} fb_open dc 0 ac 0 pulse(0 {STEP_V:g} {STEP_AT_S:g} 1u 1u 1)\n"
               "Iinject 0 fb_open dc 0 ac 0")
    return line.sub(f"{opened}\n{sources}", array_text)


def run(loop):
    header, netlist, folder = arraynoise.environment()
    if not ARRAY.is_file():
        raise ArrayNoiseError(f"{ARRAY}: missing")
    text = DECK.read_text() if DECK.is_file() else ""
    if text.splitlines().count(ARRAY_INCLUDE) != 1:
        raise ArrayNoiseError(f"{DECK}: missing, or not one line '{ARRAY_INCLUDE}'")
    text = arraynoise.body(text, arraynoise.cells_of(netlist), DECK, SETTLE_HELD)
    opened = folder / "array_opened.sp"
    array_text = split_array(ARRAY.read_text(), ARRAY, loop)
    if loop == "vref":
        array_text = split_midrail(netlist.read_text(), netlist) + "\n" + array_text
    opened.write_text(array_text)
    text = text.replace(f'.include "{ARRAY}"', f'.include "{opened}"')
    start = f'{DECK.name}\n.include "{header}"\n.include "{netlist}"\n'
    return spice.run(start + text + ".end\n", folder, "follower", init=False)


def step_response(time, level, path):
    """Overshoot of the rail after the step at the break, once the ring has died out at the end of the run."""
    before = level[time < STEP_AT_S]
    end = level[time > time[-1] - SETTLED_SPAN_S]
    if len(before) < 2 or len(end) < 10:
        raise PostError(f"{path}: too few points before the step or at the end of the run")
    start, final = before.mean(), end.mean()
    if not abs(final - start - STEP_V) < 0.1 * STEP_V:
        raise PostError(f"{path}: the rail moved {1e3 * (final - start):.4g} mV for a {1e3 * STEP_V:g} mV step")
    ring = np.max(np.abs(end - final))
    if not ring < SETTLED_SHARE * STEP_V:
        raise PostError(f"{path}: the closed loop has not settled, the rail still rings by {1e6 * ring:.3g} uV"
                        f" at the end of the run")
    return 100 * (level[time >= STEP_AT_S].max() - final) / (final - start)


def figures(folder, loop):
    rail = "v(vref)" if loop == "vref" else "v(xarray.vfoot)"
    operating_path = folder / "follower_op.raw"
    point = array.operating_point(post.plot_holding(operating_path, "v(vref)"), operating_path)
    array.check_operating_point(point, operating_path)
    frequency, gain = post.injected_gain(folder / "follower_voltage.raw", folder / "follower_current.raw",
                                         rail, "v(xarray.fb_open)", "i(v.xarray.vinject)")
    try:
        margin, unity = measure.least_margin(frequency, gain)
    except MeasureError as error:
        raise PostError(f"{folder / 'follower_voltage.raw'}: {error}") from error
    step_path = folder / "follower_step.raw"
    plot = post.plot_holding(step_path, "time")
    time = np.real(post.vector(plot, "time", step_path))
    overshoot = step_response(time, np.real(post.vector(plot, rail, step_path)), step_path)
    return {"phase_margin_deg": margin, "unity_gain_hz": unity, "step_overshoot_pct": overshoot}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in LOOPS:
        print(f"usage: python3 -m krespike.arrayloop {{{','.join(LOOPS)}}}", file=sys.stderr)
        return 2

    def measured():
        run(argv[0])
        return figures(arraynoise.environment()[2], argv[0])
    return arraynoise.command("arrayloop", measured)


if __name__ == "__main__":
    sys.exit(main())
