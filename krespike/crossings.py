import datetime
import math
import os
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from krespike import bench, post, spice
from krespike.measure import MeasureError, check_log
from krespike.rawfile import RawFileError

FOLDER = spice.ROOT / "build" / "crossings"
TABLE = spice.ROOT / "doc" / "crossings.md"
WORKERS = 2

# SPECIFICATION LIMITS
LIMITS = {                      # (min, max)
    "gain_db": (39.0, 41.0),
    "f_low_hz": (None, 50.0),
    "f_high_hz": (5000.0, 8000.0),
    "phase_margin_deg": (55.0, None),
}

# BLOCKS AND CASES
BLOCKS = (
    ("Input network", (("ac", ("gain_db", "f_low_hz", "f_high_hz", "output_offset_mv", "input_shift_mv")),)),
    ("OTA", (("loop", ("phase_margin_deg",)),)),
    ("Servo", (("servo_loop", ("phase_margin_deg",)),)),
    ("Bias", (("blocks/bias_check", ("vbp_v", "unit_vsd_v", "pmos_unit_ratio")),)),
    ("Mid-rail", (("blocks/midrail_check", ("vref_error_mv",)), ("follower_loop", ("phase_margin_deg",)))),
)
CROSSINGS = (
    ("slow and cold", "ss", 1.08, 0.0, "wcs"),
    ("fast and hot, low supply", "ff", 1.08, 70.0, "bcs"),
    ("slow MOS, low passives", "ss", 1.08, 0.0, "bcs"),
    ("fast MOS, high passives", "ff", 1.32, 70.0, "wcs"),
)
IREF_BENCH = "ac"
IREF_SCALES = (0.9, 1.1)
FORMATS = {
    "gain_db": ".2f",
    "f_low_hz": ".3g",
    "f_high_hz": ".0f",
    "output_offset_mv": ".1f",
    "input_shift_mv": ".2f",
    "phase_margin_deg": ".1f",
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

    def label(self):
        text = f"{self.process}, {self.vdd:g} V, {self.temp:g} C, {self.passives}"
        if self.iref_scale is not None:
            text += f", iref x{self.iref_scale:g}"
        return f"{self.name} ({text})" if self.name else text

    def folder(self, deck):
        name = f"{deck.replace('/', '_')}_{self.process}_{self.vdd:g}v_{self.temp:g}c_{self.passives}"
        if self.iref_scale is not None:
            name += f"_iref{self.iref_scale:g}"
        return FOLDER / name

    def command(self, deck):
        text = (f"python3 -m krespike.bench {deck} --corner {self.process} --vdd {self.vdd:g} "
                f"--temp {self.temp:g} --passives {self.passives}")
        if self.iref_scale is not None:
            text += f" --iref-scale {self.iref_scale:g}"
        return text


def cases():
    crossings = [Case(*crossing) for crossing in CROSSINGS]
    tolerance = [Case("", corner["process"], corner["vdd"], corner["temp"], corner["passives"], scale)
                 for corner in spice.locked_corners().values() for scale in IREF_SCALES]
    return crossings, tolerance


# RUNS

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


def run(case, deck):
    folder = case.folder(deck)
    if folder.exists():
        shutil.rmtree(folder)
    try:
        _, found = bench.run(deck, case.process, case.temp, case.vdd, folder, case.iref_scale, case.passives)
    except (spice.SpiceError, post.PostError, MeasureError, RawFileError) as error:
        return {}, reason(error, folder)
    return found, None


def run_all(jobs):
    results = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {pool.submit(run, case, deck): (case, deck) for case, deck in jobs}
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

def limits(name, vdd):
    if name == "output_offset_mv":
        budget = post.offset_budget_mv(vdd)
        return -budget, budget
    return LIMITS.get(name, (None, None))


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
        low, high = limits(name, case.vdd)
        judged = judged or low is not None or high is not None
        if low is not None and value < low:
            misses.append(f"{name} below {low:g}")
        if high is not None and value > high:
            misses.append(f"{name} above {high:g}")
    if misses:
        return "misses: " + ", ".join(misses)
    return "meets" if judged else "no limit"


def cell(name, found, fault):
    if fault or name not in found:
        return "n/r"
    return format(found[name], FORMATS.get(name, ".4g"))


# TABLE

def source_state():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=spice.ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "circuits", "benches"], cwd=spice.ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "decks and circuits outside a git checkout"
    if changed:
        return f"decks and circuits of commit {commit} with uncommitted changes in circuits/ or benches/"
    return f"decks and circuits of commit {commit}"


def block_table(title, benches, rows, results):
    names = [name for _, figures in benches for name in figures]
    decks = ", ".join(f"`{deck}` (benches/{deck}.sp)" for deck, _ in benches)
    lines = [f"## {title}", "", f"Schematic netlists, {decks}.", "",
             "| case | " + " | ".join(names) + " | verdict | command |",
             "|---" * (len(names) + 3) + "|"]
    for case in rows:
        for deck, figures in benches:
            if (case, deck) not in results:
                continue
            found, fault = results[case, deck]
            cells = [cell(name, found, fault) if name in figures else "" for name in names]
            text = verdict(case, figures, found, fault).replace("|", "\\|")
            lines.append(f"| {case.label()} | " + " | ".join(cells) + f" | {text} | `{case.command(deck)}` |")
    return lines + [""]


def document(results, crossings, tolerance, seconds):
    limits_text = ", ".join([
        "gain 39 to 41 dB",
        "f_low at most 50 Hz",
        "f_high 5 to 8 kHz",
        "phase margins at least 55 deg",
        "output offset within " + ", ".join(f"{budget:g} mV at {vdd:g} V" for vdd, budget in post.OFFSET_BUDGET_MV),
    ])
    lines = [
        "# Crossings",
        "",
        f"Generated by `python3 -m krespike.crossings` on {datetime.date.today().isoformat()} "
        f"({len(results)} runs in {seconds:.0f} s, {source_state()}). Do not edit by hand.",
        "",
        "Each block's shortest bench is run once at four crossings of process, supply, temperature and "
        "passives, and the ac bench also at iref 0.9 and 1.1 of nominal at the three locked corners. "
        "These runs are outside CI and outside sign-off. Every figure is a simulation of the schematic "
        "netlists in circuits/ with the kit models.",
        "",
        f"The limits are those of the specification: {limits_text}. The bias and mid-rail check figures "
        "have no specification limit and are listed as they are. A failing run gives its reason and no "
        "figures (n/r), and its folder under build/crossings/ holds the deck and the log.",
        "",
    ]
    for title, benches in BLOCKS:
        rows = crossings + tolerance if any(deck == IREF_BENCH for deck, _ in benches) else crossings
        lines += block_table(title, benches, rows, results)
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

def main():
    start = time.monotonic()
    try:
        crossings, tolerance = cases()
        jobs = [(case, deck) for case in crossings for _, benches in BLOCKS for deck, _ in benches]
        jobs += [(case, IREF_BENCH) for case in tolerance]
        FOLDER.mkdir(parents=True, exist_ok=True)
        results = run_all(jobs)
        text = document(results, crossings, tolerance, time.monotonic() - start)
    except (CrossingsError, spice.SpiceError) as error:
        print(f"crossings: {error}. {TABLE} is not written.", file=sys.stderr)
        return 1
    write_atomic(TABLE, text)
    print(f"crossings: {TABLE} written, {len(results)} runs in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
