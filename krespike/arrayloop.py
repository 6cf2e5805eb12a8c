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
VREF_RAIL = re.compile(r"^Xmidrail\s+vref\s+vbn\s+vdd\s+vss\s+krespike_midrail\s*$", re.MULTILINE | re.IGNORECASE)
SPLIT = "krespike_midrail_split"
STEP_V = 1e-3                  # step at the break, small enough that no site's output leaves its linear range
STEP_AT_S = 20e-6
SETTLED_SPAN_S = 100e-6        # vref is read over this span at the end of the step run
SETTLED_SHARE = 0.02           # of the step, the largest ring left in that span


def one(pattern, text, source, what):
    found = pattern.findall(text)
    if len(found) != 1:
        raise ArrayNoiseError(f"{source}: expected one {what}, found {len(found)}")
    return found[0]


def split_midrail(netlist_text, source):
    """The netlist's krespike_midrail with its follower's loop opened between vref and the feedback gate."""
    block = one(MIDRAIL, netlist_text, source, "krespike_midrail subcircuit")
    one(FOLLOWER, block, source, "follower XF1 closed on vref inside krespike_midrail")
    opened = ("XF1 tap fb vref vbn vdd vss krespike_midrail_follower\n"
              f"Vinject vref fb dc 0 ac 0 pulse(0 {STEP_V:g} {STEP_AT_S:g} 1u 1u 1)\n"
              "Iinject 0 fb dc 0 ac 0")
    block = FOLLOWER.sub(opened, block)
    block = re.sub(r"^(\.subckt\s+)krespike_midrail\b", rf"\g<1>{SPLIT}", block, flags=re.IGNORECASE)
    return re.sub(r"^(\.ends\s+)krespike_midrail\b", rf"\g<1>{SPLIT}", block, flags=re.MULTILINE | re.IGNORECASE)


def split_array(array_text, source):
    """The array with its vref rail's mid-rail block replaced by the opened copy."""
    one(VREF_RAIL, array_text, source, "line 'Xmidrail vref vbn vdd vss krespike_midrail'")
    return VREF_RAIL.sub(f"Xmidrail vref vbn vdd vss {SPLIT}", array_text)


def run():
    header, netlist, folder = arraynoise.environment()
    if not ARRAY.is_file():
        raise ArrayNoiseError(f"{ARRAY}: missing")
    text = DECK.read_text() if DECK.is_file() else ""
    if text.splitlines().count(ARRAY_INCLUDE) != 1:
        raise ArrayNoiseError(f"{DECK}: missing, or not one line '{ARRAY_INCLUDE}'")
    text = arraynoise.body(text, arraynoise.cells_of(netlist), DECK, SETTLE_HELD)
    opened = folder / "array_opened.sp"
    opened.write_text(split_midrail(netlist.read_text(), netlist) + "\n" + split_array(ARRAY.read_text(), ARRAY))
    text = text.replace(f'.include "{ARRAY}"', f'.include "{opened}"')
    start = f'{DECK.name}\n.include "{header}"\n.include "{netlist}"\n'
    return spice.run(start + text + ".end\n", folder, "follower", init=False)


def step_response(time, level, path):
    """Overshoot of vref after the step at the break, once the ring has died out at the end of the run."""
    before = level[time < STEP_AT_S]
    end = level[time > time[-1] - SETTLED_SPAN_S]
    if len(before) < 2 or len(end) < 10:
        raise PostError(f"{path}: too few points before the step or at the end of the run")
    start, final = before.mean(), end.mean()
    if not abs(final - start - STEP_V) < 0.1 * STEP_V:
        raise PostError(f"{path}: vref moved {1e3 * (final - start):.4g} mV for a {1e3 * STEP_V:g} mV step")
    ring = np.max(np.abs(end - final))
    if not ring < SETTLED_SHARE * STEP_V:
        raise PostError(f"{path}: the closed loop has not settled, vref still rings by {1e6 * ring:.3g} uV"
                        f" at the end of the run")
    return 100 * (level[time >= STEP_AT_S].max() - final) / (final - start)


def figures(folder):
    operating_path = folder / "follower_op.raw"
    point = array.operating_point(post.plot_holding(operating_path, "v(vref)"), operating_path)
    array.check_operating_point(point, operating_path)
    frequency, gain = post.injected_gain(folder / "follower_voltage.raw", folder / "follower_current.raw",
                                         "v(vref)", "v(xarray.xmidrail.fb)", "i(v.xarray.xmidrail.vinject)")
    try:
        margin, unity = measure.least_margin(frequency, gain)
    except MeasureError as error:
        raise PostError(f"{folder / 'follower_voltage.raw'}: {error}") from error
    step_path = folder / "follower_step.raw"
    plot = post.plot_holding(step_path, "time")
    time = np.real(post.vector(plot, "time", step_path))
    overshoot = step_response(time, np.real(post.vector(plot, "v(vref)", step_path)), step_path)
    return {"phase_margin_deg": margin, "unity_gain_hz": unity, "step_overshoot_pct": overshoot}


def main():
    def measured():
        run()
        return figures(arraynoise.environment()[2])
    return arraynoise.command("arrayloop", measured)


if __name__ == "__main__":
    sys.exit(main())
