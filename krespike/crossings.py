import argparse
import datetime
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, replace
from pathlib import Path

from krespike import bench, post, spice
from krespike.measure import MeasureError, check_log
from krespike.rawfile import RawFileError

FOLDER = spice.ROOT / "build" / "crossings"
TABLE = spice.ROOT / "doc" / "crossings.md"
WORKERS = 2

# EXTRACTED CORE
CORE_CELL = "krespike_ota_core"
CORE_INCLUDE = bench.CORE_INCLUDE
CORE_NETLIST = spice.ROOT / "build" / "extracted" / "krespike_ota_core.spice"
CORE_STEPS = (("make", "layout"), ("signoff", "extract", "signoff/krespike_ota_core.toml"))

# SPECIFICATION LIMITS
SERVO_ROOM_MV = 60.0            # vc from either end of the servo's range
ROOM = ("vc_above_bottom_mv", "vc_below_top_mv")
LIMITS = {                      # (min, max)
    "gain_db": (39.0, 41.0),
    "f_low_hz": (None, 50.0),
    "f_high_hz": (5000.0, 8000.0),
    "phase_margin_deg": (55.0, None),
    "input_uvrms": (None, 6.0),
    "vc_above_bottom_mv": (SERVO_ROOM_MV, None),
    "vc_below_top_mv": (SERVO_ROOM_MV, None),
}
LOW_GAIN_LIMITS = {"gain_db": (33.0, 35.0)}

# BLOCKS AND CASES
BLOCKS = (
    ("Input network", (("ac", ("gain_db", "f_low_hz", "f_high_hz", "output_offset_mv", "input_shift_mv")),)),
    ("OTA", (("loop", ("phase_margin_deg",)),)),
    ("Noise", (("noise", ("input_uvrms",)),)),
    ("Servo", (("servo_loop", ("phase_margin_deg",)),)),
    ("Bias", (("blocks/bias_check", ("vbp_v", "unit_vsd_v", "pmos_unit_ratio")),)),
    ("Mid-rail", (("blocks/midrail_check", ("vref_error_mv",)), ("follower_loop", ("phase_margin_deg",)))),
)
CHANNEL_BENCHES = post.OPERATING_POINT_BENCHES
GAIN_BENCHES = ("ac", "loop", "noise")
CROSSINGS = (
    ("slow and cold", "ss", 1.08, 0.0, "wcs"),
    ("fast and hot, low supply", "ff", 1.08, 70.0, "bcs"),
    ("slow MOS, low passives", "ss", 1.08, 0.0, "bcs"),
    ("fast MOS, high passives", "ff", 1.32, 70.0, "wcs"),
)
IREF_BENCH = "ac"
IREF_SCALES = (0.9, 1.1)
SITE_EXTREMES = (("ss", 0.9, 10e3), ("ff", 1.1, 300e3))     # process, iref scale, site sealing resistance
NOISE_BENCH = "noise"
NOISE_CASES = (
    ("fast and hot, low supply, low reference", "ff", 1.08, 70.0, "bcs", 0.9),
)
FORMATS = {
    "gain_db": ".2f",
    "f_low_hz": ".3g",
    "f_high_hz": ".0f",
    "output_offset_mv": ".1f",
    "input_shift_mv": ".2f",
    "phase_margin_deg": ".1f",
    "input_uvrms": ".3f",
    "vc_above_bottom_mv": ".0f",
    "vc_below_top_mv": ".0f",
    "vbp_v": ".3f",
    "unit_vsd_v": ".3f",
    "pmos_unit_ratio": ".4f",
    "vref_error_mv": ".2f",
}


class CrossingsError(RuntimeError):
    pass


@dataclass(frozen=True)
class Case:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str
    iref_scale: float | None = None
    gain_low: int | None = None
    site_rseal: float | None = None

    def label(self):
        text = f"{self.process}, {self.vdd:g} V, {self.temp:g} C, {self.passives}"
        if self.iref_scale is not None:
            text += f", iref x{self.iref_scale:g}"
        if self.site_rseal is not None:
            text += f", site at {self.site_rseal / 1e3:g} kOhm"
        if self.gain_low is not None:
            text += ", 34 dB" if self.gain_low else ", 40 dB"
        return f"{self.name} ({text})" if self.name else text

    def folder(self, deck):
        name = f"{deck.replace('/', '_')}_{self.process}_{self.vdd:g}v_{self.temp:g}c_{self.passives}"
        if self.iref_scale is not None:
            name += f"_iref{self.iref_scale:g}"
        if self.site_rseal is not None:
            name += f"_site{self.site_rseal / 1e3:g}k"
        if self.gain_low is not None:
            name += "_34db" if self.gain_low else "_40db"
        return FOLDER / name

    def command(self, deck):
        text = (f"python3 -m krespike.crossings {deck} --corner {self.process} --vdd {self.vdd:g} "
                f"--temp {self.temp:g} --passives {self.passives}")
        if self.iref_scale is not None:
            text += f" --iref-scale {self.iref_scale:g}"
        if self.site_rseal is not None:
            text += f" --site-rseal {self.site_rseal:g}"
        if self.gain_low is not None:
            text += f" --gain-low {self.gain_low:d}"
        return text


def cases():
    crossings = [Case(*crossing) for crossing in CROSSINGS]
    tolerance = [Case("", corner["process"], corner["vdd"], corner["temp"], corner["passives"], scale)
                 for corner in spice.locked_corners().values() for scale in IREF_SCALES]
    corners = spice.locked_corners()
    tolerance += [Case("", corners[process]["process"], corners[process]["vdd"], corners[process]["temp"],
                       corners[process]["passives"], scale, site_rseal=seal) for process, scale, seal in SITE_EXTREMES]
    noise = [Case(*case) for case in NOISE_CASES]
    return crossings, tolerance, noise


def settings(case, deck):
    """The case at each gain setting for the benches that take one, else the case alone."""
    if deck in GAIN_BENCHES:
        return [replace(case, gain_low=gain) for gain in (0, 1)]
    return [case]


def block_rows(benches, crossings, tolerance, noise):
    decks = [deck for deck, _ in benches]
    rows = list(crossings)
    if IREF_BENCH in decks:
        rows += tolerance
    if NOISE_BENCH in decks:
        rows += noise
    return rows


def jobs(crossings, tolerance, noise):
    found = {}
    for _, benches in BLOCKS:
        for case in block_rows(benches, crossings, tolerance, noise):
            for deck, _ in benches:
                for setting in settings(case, deck):
                    found[setting, deck] = None
    return list(found)


# EXTRACTED CORE

def check_core(netlist):
    """The extracted core netlist, or CrossingsError when it is missing, empty or holds no whole subcircuit."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CrossingsError(f"{netlist}: no extracted netlist of {CORE_CELL}")
    text = netlist.read_text(errors="replace")
    if not text.strip():
        raise CrossingsError(f"{netlist}: extracted netlist is empty")
    if not re.search(rf"^\s*\.subckt\s+{CORE_CELL}\s", text, re.MULTILINE | re.IGNORECASE):
        raise CrossingsError(f"{netlist}: holds no .subckt {CORE_CELL}")
    if not re.search(r"^\s*\.ends\b", text, re.MULTILINE | re.IGNORECASE):
        raise CrossingsError(f"{netlist}: {CORE_CELL} has no .ends line")
    return netlist


def build_core(steps=CORE_STEPS, netlist=CORE_NETLIST):
    """Draw the OTA core and extract it, and return the netlist that extraction leaves."""
    netlist = Path(netlist)

    # Remove the old netlist first, so that one left by an earlier build never stands in for this one
    netlist.unlink(missing_ok=True)
    for step in steps:
        command = " ".join(step)
        try:
            result = subprocess.run(step, cwd=spice.ROOT, capture_output=True, text=True)
        except FileNotFoundError as error:
            raise CrossingsError(f"'{command}': {step[0]} is not on PATH") from error
        if result.returncode != 0:
            last = (result.stdout + result.stderr).strip().splitlines()[-3:]
            raise CrossingsError(f"'{command}' exited with {result.returncode}: {' / '.join(last) or 'no output'}")
    return check_core(netlist)


def with_core(lines, netlist, path):
    """Deck lines with the extracted core included in place of its schematic."""
    netlist = check_core(netlist)
    try:
        return bench.with_core(lines, netlist, path)
    except spice.SpiceError as error:
        raise CrossingsError(str(error)) from error


def uses_core(deck):
    """Whether the deck simulates the OTA core, which every channel bench must."""
    _, lines = bench.deck_text(deck)
    return deck in CHANNEL_BENCHES or any(line.strip() == CORE_INCLUDE for line in lines)


def deck_text(case, deck, core):
    path, lines = bench.deck_text(deck)
    if case.iref_scale is not None:
        lines = bench.scaled_reference(lines, case.iref_scale, path)
    params = {}
    if case.gain_low is not None:
        params["gain_low"] = int(case.gain_low)
    if case.site_rseal is not None:
        params["site_rseal"] = case.site_rseal
    if params:
        lines = bench.with_params(lines, params, path)
    if uses_core(deck):
        lines = with_core(lines, core, path)
    header = spice.header(case.process, case.vdd, case.temp, case.passives)
    return "\n".join([lines[0], header] + lines[1:]) + "\n"


# RUNS

def servo_room_mv(found):
    """vc's distance in mV from each end of the servo's output range, as post.check_operating_point sets it.

    Empty when the log gave no finite op_vc_v or op_servo_tail_v, so that the verdict names them missing."""
    vc, tail = found.get("op_vc_v"), found.get("op_servo_tail_v")
    if vc is None or tail is None or not (math.isfinite(vc) and math.isfinite(tail)):
        return {}
    bottom, top = post.SERVO_MARGIN_V, tail - post.SERVO_MARGIN_V
    return {"vc_above_bottom_mv": 1e3 * (vc - bottom), "vc_below_top_mv": 1e3 * (top - vc)}


def reason(error, folder):
    """Why a run failed, from its log, or CrossingsError when it left nothing to judge."""
    log_path = folder / "run.log"
    log = log_path.read_text(errors="replace") if log_path.is_file() else ""
    if not log.strip():
        raise CrossingsError(f"{error} (no log in {folder})")
    try:
        check_log(log, log_path.name)
    except MeasureError as found:
        message = str(found)
    else:
        if not isinstance(error, post.PostError) and not spice.figures(log):
            raise CrossingsError(f"{log_path}: the run failed and left no figures ({error})")
        message = str(error)
    message = message.replace(f"{folder}/", "")
    for prefix in ("run.log: ", "run.sp: "):
        message = message.removeprefix(prefix)
    return message


def post_figures(deck, folder):
    """Figures of the bench's post script, run as sign-off runs it, with its output kept in post.log."""
    result = subprocess.run([sys.executable, "-m", "krespike.post", deck], cwd=spice.ROOT, capture_output=True,
                            text=True, env={**os.environ, "SIGNOFF_DIR": str(folder)})
    (folder / "post.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        last = result.stderr.strip().splitlines()[-1:] or [f"exited with {result.returncode}"]
        raise post.PostError(last[0].removeprefix(f"post {deck}: "))
    return spice.figures(result.stdout)


def run(case, deck, text):
    folder = case.folder(deck)
    if folder.exists():
        shutil.rmtree(folder)
    fault = None
    try:
        found = spice.figures(spice.run(text, folder))
        if not deck.startswith(bench.BLOCK_CHECKS):
            found.update(post_figures(deck, folder))
    except (spice.SpiceError, post.PostError, MeasureError, RawFileError) as error:
        fault = reason(error, folder)

        # The operating point is printed first, so vc's room is shown even when a later step failed
        log_path = folder / "run.log"
        found = spice.figures(log_path.read_text(errors="replace")) if log_path.is_file() else {}
    if deck in CHANNEL_BENCHES:
        found.update(servo_room_mv(found))
    return found, fault


def run_all(texts):
    results = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {pool.submit(run, case, deck, text): (case, deck) for (case, deck), text in texts.items()}
        try:
            for future in as_completed(futures):
                case, deck = futures[future]
                results[case, deck] = future.result()
                found, fault = results[case, deck]
                print(f"{deck}, {case.label()}: {'fails' if fault else 'ran'}", file=sys.stderr)
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return results


# VERDICTS

def limits(name, case):
    if name == "output_offset_mv":
        budget = post.offset_budget_mv(case.vdd)
        return -budget, budget
    if case.gain_low and name in LOW_GAIN_LIMITS:
        return LOW_GAIN_LIMITS[name]
    return LIMITS.get(name, (None, None))


def figure_names(deck, figures):
    return (*figures, *ROOM) if deck in CHANNEL_BENCHES else tuple(figures)


def verdict(case, names, found, fault):
    if fault:
        return f"fails: {fault}"
    misses = []
    judged = False
    for name in names:
        value = found.get(name)
        if value is None or not math.isfinite(value):
            misses.append(f"no {name}")
            continue
        low, high = limits(name, case)
        judged = judged or low is not None or high is not None
        if low is not None and value < low:
            misses.append(f"{name} below {low:g}")
        if high is not None and value > high:
            misses.append(f"{name} above {high:g}")
    if misses:
        return "misses: " + ", ".join(misses)
    return "meets" if judged else "no limit"


def cell(name, found, fault):
    """A figure as the table shows it. vc's room comes from the operating point and is shown after a fault too."""
    if (fault and name not in ROOM) or name not in found:
        return "n/r"
    return format(found[name], FORMATS.get(name, ".4g"))


# TABLE

def source_state():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=spice.ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "circuits", "benches", "layout"],
                                 cwd=spice.ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "decks, circuits and layout outside a git checkout"
    if changed:
        return f"decks, circuits and layout of commit {commit} with uncommitted changes in circuits/, benches/ or layout/"
    return f"decks, circuits and layout of commit {commit}"


def netlist_text(deck, core):
    if uses_core(deck):
        return (f"`{deck}` (benches/{deck}.sp) simulates the drawn OTA core from its extracted layout "
                f"({core.relative_to(spice.ROOT)}) and the other blocks from their schematics.")
    return f"`{deck}` (benches/{deck}.sp) simulates schematic netlists only."


def block_table(title, benches, rows, results, core):
    names = []
    for deck, figures in benches:
        names += [name for name in figure_names(deck, figures) if name not in names]
    lines = [f"## {title}", "", " ".join(netlist_text(deck, core) for deck, _ in benches), "",
             "| case | " + " | ".join(names) + " | verdict | command |",
             "|---" * (len(names) + 3) + "|"]
    for case in rows:
        for deck, figures in benches:
            for setting in settings(case, deck):
                if (setting, deck) not in results:
                    continue
                found, fault = results[setting, deck]
                own = figure_names(deck, figures)
                cells = [cell(name, found, fault) if name in own else "" for name in names]
                text = verdict(setting, own, found, fault).replace("|", "\\|")
                lines.append(f"| {setting.label()} | " + " | ".join(cells) + f" | {text} | `{setting.command(deck)}` |")
    return lines + [""]


def document(results, crossings, tolerance, noise, seconds, core):
    limits_text = ", ".join([
        "gain 39 to 41 dB (33 to 35 dB at 34 dB)",
        "f_low at most 50 Hz",
        "f_high 5 to 8 kHz",
        "phase margins at least 55 deg",
        "input noise at most 6 uVrms",
        "output offset within " + ", ".join(f"{budget:g} mV at {vdd:g} V" for vdd, budget in post.OFFSET_BUDGET_MV),
    ])
    lines = [
        "# Crossings",
        "",
        f"Generated by `python3 -m krespike.crossings` on {datetime.date.today().isoformat()} "
        f"({len(results)} runs in {seconds:.0f} s, {source_state()}). Do not edit by hand.",
        "",
        "Each block's shortest bench is run once at four crossings of process, supply, temperature and "
        "passives. The ac, loop and noise benches run at both gain settings (40 dB, and 34 dB with "
        "gain_low = 1). The ac bench also runs at iref 0.9 and 1.1 of nominal at the three locked corners, "
        "and at the two ends of the band with the site electrode's sealing resistance at its own ends as well "
        "(ss with iref at 0.9 and the site at 10 kOhm, ff with iref at 1.1 and the site at 300 kOhm), and the "
        "noise bench at ff, 1.08 V and 70 C with iref at 0.9. Every channel bench drives the reference input "
        "through the probe's shared reference electrode, as in sign-off. These runs are outside CI and outside "
        "sign-off. As in sign-off, every channel bench simulates the drawn OTA core from its extracted layout "
        "(`make layout`, then `signoff extract signoff/krespike_ota_core.toml`, both run by the script) and "
        "the other blocks from their schematics in circuits/, all with the kit models. Each table says which "
        "netlists its benches use.",
        "",
        f"The limits are those of the specification: {limits_text}. Every channel bench also gives vc's "
        f"distance from each end of the servo's output range, which the operating-point check of "
        f"krespike/post.py puts {post.SERVO_MARGIN_V:g} V above vss and {post.SERVO_MARGIN_V:g} V below the "
        f"servo amplifier's tail, and a case with less than {SERVO_ROOM_MV:g} mV at either end fails. The "
        "bias and mid-rail check figures have no specification limit and are listed as they are. A failing "
        "run gives its reason and no figures (n/r) apart from vc's distances, and its folder under "
        "build/crossings/ holds the deck and the logs.",
        "",
    ]
    for title, benches in BLOCKS:
        rows = block_rows(benches, crossings, tolerance, noise)
        lines += block_table(title, benches, rows, results, core)
    return "\n".join(lines)


def write_atomic(path, text):
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


# MAIN

def run_table():
    start = time.monotonic()
    try:
        crossings, tolerance, noise = cases()
        core = build_core()
        texts = {(case, deck): deck_text(case, deck, core) for case, deck in jobs(crossings, tolerance, noise)}
        FOLDER.mkdir(parents=True, exist_ok=True)
        results = run_all(texts)
        text = document(results, crossings, tolerance, noise, time.monotonic() - start, core)
    except (CrossingsError, spice.SpiceError) as error:
        print(f"crossings: {error}. {TABLE} is not written.", file=sys.stderr)
        return 1
    write_atomic(TABLE, text)
    print(f"crossings: {TABLE} written, {len(results)} runs in {time.monotonic() - start:.0f} s")
    return 0


def run_case(args):
    decks = {deck: figures for _, benches in BLOCKS for deck, figures in benches}
    try:
        corner = spice.corner(args.corner, temp=args.temp, vdd=args.vdd, passives=args.passives)
        gain_low = args.gain_low
        if args.bench in GAIN_BENCHES and gain_low is None:
            gain_low = 0
        if args.bench not in GAIN_BENCHES and gain_low is not None:
            raise CrossingsError(f"{args.bench} runs at one gain setting only, so --gain-low does not apply")
        case = Case("", corner["process"], corner["vdd"], corner["temp"], corner["passives"], args.iref_scale,
                    gain_low, args.site_rseal)
        core = build_core() if uses_core(args.bench) else None
        found, fault = run(case, args.bench, deck_text(case, args.bench, core))
    except (CrossingsError, spice.SpiceError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    names = figure_names(args.bench, decks[args.bench])
    print(f"# {args.bench}, {case.label()}, {'extracted core' if core else 'schematic'}, in {case.folder(args.bench)}")
    for name in names:
        print(f"{name} = {cell(name, found, fault)}")
    judged = verdict(case, names, found, fault)
    print(f"verdict: {judged}")
    return 0 if judged in ("meets", "no limit") else 1


def main(argv=None):
    decks = [deck for _, benches in BLOCKS for deck, _ in benches]
    parser = argparse.ArgumentParser(
        description="Each block's shortest bench at the crossings, into doc/crossings.md, or one case of them.")
    parser.add_argument("bench", nargs="?", choices=decks, help="run this bench at one case and print its figures")
    parser.add_argument("--corner", default="tt", help="process corner of the locked limits: tt, ss or ff")
    parser.add_argument("--temp", type=float, help="temperature in C, in place of the corner's")
    parser.add_argument("--vdd", type=float, help="supply in V, in place of the corner's")
    parser.add_argument("--passives", help="passive corner in place of the corner's: typ, bcs or wcs")
    parser.add_argument("--iref-scale", type=float, help="reference current as a share of nominal, for example 0.9")
    parser.add_argument("--gain-low", type=int, choices=(0, 1), help="1 for the 34 dB setting")
    parser.add_argument("--site-rseal", type=float, help="site electrode's sealing resistance in Ohm, for example 300e3")
    args = parser.parse_args(argv)
    if args.bench is None:
        return run_table()
    return run_case(args)


if __name__ == "__main__":
    sys.exit(main())
