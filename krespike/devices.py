import argparse
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from krespike import spice

ROOT = spice.ROOT
BUILD = ROOT / "build" / "devices"
TEMPLATES = {"pmos": ROOT / "devices" / "pmos_pair.sp", "nmos": ROOT / "devices" / "nmos_load.sp"}

Q = 1.602176634e-19
EPS0 = 8.8541878128e-12

# DEFAULT DEVICES
PAIR = {"kind": "pmos", "w": 1000e-6, "l": 1e-6, "ng": 40, "id": 2e-6}
LOAD = {"kind": "nmos", "w": 20e-6, "l": 10e-6, "ng": 2, "id": 2e-6}
PAIR_DRAIN = 0.4  # stand-in for the gate voltage of the load

# SIZING GRID
PAIR_AREAS = (250e-12, 500e-12, 1000e-12, 2000e-12, 4000e-12)
PAIR_LENGTHS = (0.5e-6, 1e-6, 2e-6, 4e-6)
LOAD_LENGTHS = (2e-6, 5e-6, 10e-6, 20e-6)
LOAD_RATIOS = (0.5, 1.0, 2.0)
GRID_CURRENTS = (1e-6, 2e-6, 3e-6)
FINGER_MAX = 25e-6
WIDTH_STEP = 10e-9
WORKERS = 2

# FLICKER FIT
MIN_POINTS = 20
PLATEAU_TOLERANCE = 0.03
PLATEAU_DECADES = 0.5
BAND_RATIO = 10.0
BAND_START = 1.0
BAND_POINTS = 5
REFINEMENTS = 4
FIT_MISFIT = 0.05

# PSP gives gate currents as flowing into the gate of an n-type device, which for the pmos means out of
# the gate. The sign used here is out of the gate for both, so only the nmos ones are flipped.
MODEL_SIGN = {"pmos": 1.0, "nmos": -1.0}
LEAD_TOLERANCE = 5e-12

PRINTED = (
    "v_source", "v_drain", "id_op", "ig_lead", "gm", "gds", "cgg", "tox", "epsrox",
    "ig_model", "ig_model_source", "ig_model_drain", "ig_model_bulk",
    "psp_sfl", "psp_sfledge", "psp_sid", "psp_fknee", "s_ig_1k",
)
GATE_VOLTAGE = {"pmos": "vsg", "nmos": "vgs"}


class DeviceError(RuntimeError):
    pass


class FitError(ValueError):
    pass


# FLICKER FIT
def white_plateau(f, s_id):
    """Indices of the stretch around the lowest density that stays within tolerance of it."""
    lowest = int(np.argmin(s_id))
    limit = s_id[lowest] * (1 + PLATEAU_TOLERANCE)
    start = lowest
    while start > 0 and s_id[start - 1] <= limit:
        start -= 1
    stop = lowest
    while stop < len(s_id) - 1 and s_id[stop + 1] <= limit:
        stop += 1
    decades = math.log10(f[stop] / f[start])
    if decades < PLATEAU_DECADES:
        raise FitError(
            f"no flat white floor: the density stays within {PLATEAU_TOLERANCE:.0%} of its minimum "
            f"over {decades:.2f} decades only ({f[start]:.3g} to {f[stop]:.3g} Hz)"
        )
    return np.arange(start, stop + 1)


def power_law(f, s_flicker, s_white, below):
    """A and alpha of s_flicker = A / f**alpha, fitted below the white plateau."""
    band = (f > BAND_START) & (f < below) & (s_flicker >= BAND_RATIO * s_white)
    if np.count_nonzero(band) < BAND_POINTS:
        raise FitError(
            f"no flicker band: {np.count_nonzero(band)} points from {BAND_START:g} Hz to the white floor reach "
            f"{BAND_RATIO:g} times it, {BAND_POINTS} needed"
        )
    x, y = np.log(f[band]), np.log(s_flicker[band])
    slope, intercept = np.polyfit(x, y, 1)
    if slope >= 0:
        raise FitError(f"flicker band does not fall with frequency (slope {slope:.3g})")
    misfit = float(np.sqrt(np.mean((y - (intercept + slope * x)) ** 2)))
    if misfit > FIT_MISFIT:
        raise FitError(f"flicker band is not a power law (rms misfit {misfit:.3g} in log density)")
    return math.exp(intercept), -float(slope)


def fit_flicker(f, s_id):
    """White floor, A and alpha of s_id = s_white + A / f**alpha."""
    f = np.asarray(f, dtype=float)
    s_id = np.asarray(s_id, dtype=float)
    if f.ndim != 1 or f.shape != s_id.shape:
        raise FitError(f"frequency and density must be 1-D and of one length (have {f.shape} and {s_id.shape})")
    if f.size < MIN_POINTS:
        raise FitError(f"{f.size} points, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s_id))):
        raise FitError("frequency or density holds NaN or infinite values")
    if np.any(s_id <= 0):
        raise FitError("density is zero or negative")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise FitError("frequencies must be positive and increasing")

    plateau = white_plateau(f, s_id)
    below = f[plateau[0]]
    s_white = float(np.median(s_id[plateau]))
    amplitude, alpha = power_law(f, s_id - s_white, s_white, below)

    # The plateau still carries some flicker at its low end, so take it out and fit again.
    for _ in range(REFINEMENTS):
        s_white = float(np.median(s_id[plateau] - amplitude * f[plateau] ** -alpha))
        if s_white <= 0:
            raise FitError("white floor vanishes once the flicker fit is taken out of the plateau")
        amplitude, alpha = power_law(f, s_id - s_white, s_white, below)
    return s_white, amplitude, alpha


# TEMPLATES
def fill_template(path, values):
    """Title and body of a template with its .param values replaced."""
    path = Path(path)
    if not path.is_file():
        raise DeviceError(f"{path}: template missing")
    text = path.read_text()
    if not text.strip():
        raise DeviceError(f"{path}: template empty")
    lines = text.splitlines()
    title = lines[0].strip()
    if not title or title.startswith("."):
        raise DeviceError(f"{path}: first line must be the deck title")
    commands = {line.strip().lower() for line in lines}
    for needed in (".control", ".endc", ".end"):
        if needed not in commands:
            raise DeviceError(f"{path}: no {needed} line")

    found = set()
    for index, line in enumerate(lines):
        if not line.lower().startswith(".param "):
            continue
        pairs = re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param "):])
        leftover = re.sub(r"(\w+)\s*=\s*(\S+)", "", line[len(".param "):]).strip()
        if not pairs or leftover:
            raise DeviceError(f"{path}: line {index + 1} is not a plain .param line: {line.strip()}")
        filled = []
        for name, old in pairs:
            if name in values:
                found.add(name)
                filled.append(f"{name}={format_value(values[name])}")
            else:
                filled.append(f"{name}={old}")
        lines[index] = ".param " + " ".join(filled)
    missing = sorted(set(values) - found)
    if missing:
        raise DeviceError(f"{path}: no .param for {', '.join(missing)}")
    return title, "\n".join(lines[1:]) + "\n"


def format_value(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.10g}"


def read_spectrum(path, template):
    if not path.is_file():
        raise DeviceError(f"{template}: run wrote no {path.name} in {path.parent}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise DeviceError(f"{path}: {error}") from error
    if table.shape[0] < MIN_POINTS or table.shape[1] < 2:
        raise DeviceError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, too few")
    return table[:, 0], table[:, 1] ** 2


# SINGLE DEVICE
def characterize(kind, w, l, ng, id, process, vdd, temp, passives, vd=None, folder=BUILD / "single"):
    """Operating point, gate current and drain current noise of one device, in SI units."""
    if kind not in TEMPLATES:
        raise ValueError(f"unknown device kind '{kind}' (have {', '.join(TEMPLATES)})")
    if ng < 1 or int(ng) != ng:
        raise ValueError(f"ng must be a positive integer (have {ng})")
    values = {"w": float(w), "l": float(l), "ng": int(ng), "id": float(id)}
    if kind == "pmos":
        values["vg"] = vdd / 2
        values["vd"] = PAIR_DRAIN if vd is None else float(vd)
    elif vd is not None:
        raise ValueError("the nmos load is diode connected, so its drain voltage is not a parameter")

    template = TEMPLATES[kind]
    title, body = fill_template(template, values)
    deck = title + "\n" + spice.header(process, vdd, temp, passives) + body

    # A spectrum left over from an earlier run must never be read as this one.
    folder = Path(folder)
    spectrum = folder / "drain_noise.txt"
    if spectrum.exists():
        spectrum.unlink()
    try:
        log = spice.run(deck, folder, kind)
    except spice.SpiceError as error:
        raise DeviceError(f"{template}: {error}") from error
    printed = spice.figures(log)
    missing = [name for name in PRINTED + (GATE_VOLTAGE[kind],) if name not in printed]
    if missing:
        raise DeviceError(f"{template}: {folder / (kind + '.log')} has no {', '.join(missing)}")
    f, s_id = read_spectrum(spectrum, template)

    try:
        s_white, amplitude, alpha = fit_flicker(f, s_id)
    except FitError as error:
        raise DeviceError(f"{spectrum}: {error}") from error
    result = derive(kind, values, printed, s_white, amplitude, alpha, process, vdd, temp, passives)
    plateau = white_plateau(f, s_id)
    result["white_from_hz"] = float(f[plateau[0]])
    result["white_to_hz"] = float(f[plateau[-1]])
    return result


def derive(kind, values, printed, s_white, amplitude, alpha, process, vdd, temp, passives):
    w, l = values["w"], values["l"]
    area = w * l
    gm = printed["gm"]

    # Gate current split
    # The lead current carries the solver's absolute tolerance (about 1 pA), so the total is taken from the
    # model's own terminal currents and the lead only has to agree with it.
    sign = MODEL_SIGN[kind]
    ig = sign * printed["ig_model"]
    ig_lead = printed["ig_lead"]
    parts = {side: sign * printed[f"ig_model_{side}"] for side in ("source", "drain", "bulk")}
    scale = sum(abs(part) for part in parts.values())
    if abs(ig_lead - ig) > 0.01 * scale + LEAD_TOLERANCE:
        raise DeviceError(f"{kind}: gate lead current {ig_lead:.4g} A does not match the model's {ig:.4g} A")
    if abs(sum(parts.values()) - ig) > 0.01 * scale + LEAD_TOLERANCE:
        raise DeviceError(f"{kind}: gate current split {sum(parts.values()):.4g} A does not add up to {ig:.4g} A")

    # Flicker coefficient
    cox = printed["epsrox"] * EPS0 / printed["tox"]
    flicker_k = amplitude * cox * area / gm**2
    corner = (amplitude / s_white) ** (1 / alpha)
    shot = 2 * Q * abs(ig)
    psp_flicker = printed["psp_sfl"] + printed["psp_sfledge"]

    result = {"kind": kind, "process": process, "passives": passives, "vdd": vdd, "temp": temp}
    result.update({"w": w, "l": l, "ng": values["ng"], "area": area})
    if kind == "pmos":
        result.update({"vg": values["vg"], "vd": values["vd"]})
    result[GATE_VOLTAGE[kind]] = printed[GATE_VOLTAGE[kind]]
    result.update({
        "v_source": printed["v_source"],
        "v_drain": printed["v_drain"],
        "id": printed["id_op"],
        "gm": gm,
        "gds": printed["gds"],
        "gm_over_id": gm / printed["id_op"],
        "cgg": printed["cgg"],
        "cgg_per_area": printed["cgg"] / area,
        "ig": ig,
        "ig_lead": ig_lead,
        "ig_source": parts["source"],
        "ig_drain": parts["drain"],
        "ig_bulk": parts["bulk"],
        "ig_per_area": ig / area,
        "s_white": s_white,
        "flicker_a": amplitude,
        "alpha": alpha,
        "cox": cox,
        "flicker_k": flicker_k,
        "flicker_corner_hz": corner,
        "s_ig_1k": printed["s_ig_1k"],
        "shot_2qig": shot,
        "s_ig_over_shot": printed["s_ig_1k"] / shot if shot > 0 else math.inf,
        "psp_sfl": psp_flicker,
        "psp_sid": printed["psp_sid"],
        "psp_fknee_hz": printed["psp_fknee"],
        "a_over_psp_sfl": amplitude / psp_flicker,
        "white_over_psp_sid": s_white / printed["psp_sid"],
        "corner_over_psp_fknee": corner / printed["psp_fknee"],
    })
    return result


# SIZING GRID
def finger_layout(width):
    """Total width on the 10 nm grid and the fewest fingers of at most 25 um that divide it evenly."""
    units = round(width / WIDTH_STEP)
    most = round(FINGER_MAX / WIDTH_STEP)
    fingers = max(1, -(-units // most))
    while units % fingers:
        fingers += 1
    return units * WIDTH_STEP, fingers


def grid_points():
    points = []
    for area in PAIR_AREAS:
        for length in PAIR_LENGTHS:
            width, fingers = finger_layout(area / length)
            for current in GRID_CURRENTS:
                points.append({"kind": "pmos", "area": area, "w": width, "l": length, "ng": fingers, "id": current})
    for length in LOAD_LENGTHS:
        for ratio in LOAD_RATIOS:
            width, fingers = finger_layout(ratio * length)
            for current in GRID_CURRENTS:
                points.append({"kind": "nmos", "ratio": ratio, "w": width, "l": length, "ng": fingers, "id": current})
    return points


def point_name(point):
    return (
        f"{point['kind']}_w{point['w'] * 1e6:g}u_l{point['l'] * 1e6:g}u"
        f"_ng{point['ng']}_id{point['id'] * 1e6:g}u"
    )


def run_points(points, corner, folder):
    """Characterize every point with at most WORKERS ngspice runs at once, in one folder each."""

    def one(point):
        return characterize(
            point["kind"], point["w"], point["l"], point["ng"], point["id"],
            corner["process"], corner["vdd"], corner["temp"], corner["passives"],
            vd=point.get("vd"), folder=Path(folder) / point_name(point),
        )

    pool = ThreadPoolExecutor(max_workers=WORKERS)
    try:
        results = list(pool.map(one, points))
    except BaseException:
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown(wait=True)
    return results


def run_grid(corner):
    points = grid_points()
    stem = corner_stem(corner)
    results = run_points(points, corner, BUILD / f"grid_{stem}")
    path = BUILD / f"grid_{stem}.json"
    payload = {"corner": corner, "points": [{**point, "figures": result} for point, result in zip(points, results)]}
    write_atomic(path, json.dumps(payload, indent=1) + "\n")
    return path, points, results


def corner_stem(corner):
    locked = spice.corner(corner["process"])
    if corner["temp"] == locked["temp"] and corner["vdd"] == locked["vdd"]:
        return corner["process"]
    return f"{corner['process']}_{corner['vdd']:g}V_{corner['temp']:g}C"


def write_atomic(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(path.suffix + ".partial")
    partial.write_text(text)
    os.replace(partial, path)


# REPORTS
TABLE_ROWS = (
    ("vsg or vgs (mV)", ("vsg", "vgs"), 1e3),
    ("id (uA)", ("id",), 1e6),
    ("gm (uS)", ("gm",), 1e6),
    ("gm/id (1/V)", ("gm_over_id",), 1),
    ("gds (nS)", ("gds",), 1e9),
    ("cgg (pF)", ("cgg",), 1e12),
    ("cgg per area (fF/um2)", ("cgg_per_area",), 1e3),
    ("ig (pA)", ("ig",), 1e12),
    ("ig to source (pA)", ("ig_source",), 1e12),
    ("ig to drain (pA)", ("ig_drain",), 1e12),
    ("ig to bulk (pA)", ("ig_bulk",), 1e12),
    ("S_ig at 1 kHz (1e-30 A2/Hz)", ("s_ig_1k",), 1e30),
    ("2 q abs(ig) (1e-30 A2/Hz)", ("shot_2qig",), 1e30),
    ("S_white (1e-24 A2/Hz)", ("s_white",), 1e24),
    ("A (1e-21 A2/Hz at 1 Hz)", ("flicker_a",), 1e21),
    ("alpha", ("alpha",), 1),
    ("Cox (fF/um2)", ("cox",), 1e3),
    ("K (1e-24 V2 F)", ("flicker_k",), 1e24),
    ("flicker corner (Hz)", ("flicker_corner_hz",), 1),
    ("A over PSP sfl", ("a_over_psp_sfl",), 1),
    ("S_white over PSP sid", ("white_over_psp_sid",), 1),
    ("corner over PSP fknee", ("corner_over_psp_fknee",), 1),
)


def pick(result, keys):
    for key in keys:
        if key in result:
            return result[key]
    raise KeyError(keys[0])


def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def default_table(results):
    header = ["figure"] + [f"{r['kind']} {r['process']}" for r in results]
    rows = [[label] + [f"{pick(r, keys) * scale:.4g}" for r in results] for label, keys, scale in TABLE_ROWS]
    return markdown(header, rows)


def grid_summary(points, results):
    pair = {
        (point["area"], point["l"], point["id"]): result
        for point, result in zip(points, results)
        if point["kind"] == "pmos"
    }
    header = ["area (um2)", "L (um)"]
    header += [f"net at {current * 1e6:g} uA" for current in GRID_CURRENTS]
    header += [f"S_ig/2q at {current * 1e6:g} uA" for current in GRID_CURRENTS]
    rows = []
    for area in PAIR_AREAS:
        for length in PAIR_LENGTHS:
            chosen = [pair[(area, length, current)] for current in GRID_CURRENTS]
            rows.append(
                [f"{area * 1e12:g}", f"{length * 1e6:g}"]
                + [f"{r['ig_per_area']:.3g}" for r in chosen]
                + [f"{r['s_ig_1k'] / (2 * Q * r['area']):.3g}" for r in chosen]
            )
    text = "pmos gate current per area (pA/um2)\n\n" + markdown(header, rows)

    load = {
        (point["l"], point["ratio"], point["id"]): result
        for point, result in zip(points, results)
        if point["kind"] == "nmos"
    }
    header = ["L (um)", "W/L"] + [f"gm/id at {current * 1e6:g} uA" for current in GRID_CURRENTS]
    header += [f"corner at {current * 1e6:g} uA (Hz)" for current in GRID_CURRENTS]
    rows = []
    for length in LOAD_LENGTHS:
        for ratio in LOAD_RATIOS:
            chosen = [load[(length, ratio, current)] for current in GRID_CURRENTS]
            rows.append(
                [f"{length * 1e6:g}", f"{ratio:g}"]
                + [f"{r['gm_over_id']:.3g}" for r in chosen]
                + [f"{r['flicker_corner_hz']:.3g}" for r in chosen]
            )
    text += "\n\nnmos gm/id (1/V) and flicker corner\n\n" + markdown(header, rows)

    header = ["device", "K (1e-24 V2 F)", "alpha", "flicker corner (Hz)", "A over PSP sfl"]
    rows = []
    for kind in ("pmos", "nmos"):
        chosen = [r for r in results if r["kind"] == kind]
        rows.append([kind] + [
            span([r[key] * scale for r in chosen], digits)
            for key, scale, digits in (
                ("flicker_k", 1e24, 3), ("alpha", 1, 4), ("flicker_corner_hz", 1, 3), ("a_over_psp_sfl", 1, 4)
            )
        ])
    return text + "\n\nranges over the grid\n\n" + markdown(header, rows)


def span(values, digits):
    return f"{min(values):.{digits}g} to {max(values):.{digits}g}"


# COMMAND LINE
SUFFIXES = {"meg": 1e6, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def quantity(text):
    """A number with an optional SPICE scale suffix (1000u, 2u, 0.4)."""
    lowered = text.strip().lower()
    for suffix, scale in SUFFIXES.items():
        if lowered.endswith(suffix):
            try:
                return float(lowered[: -len(suffix)]) * scale
            except ValueError:
                break
    try:
        return float(lowered)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: '{text}'") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m krespike.devices")
    parser.add_argument("--corner", choices=("tt", "ss", "ff"))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--kind", choices=("pmos", "nmos"), default="pmos")
    parser.add_argument("--w", type=quantity)
    parser.add_argument("--l", type=quantity)
    parser.add_argument("--ng", type=int)
    parser.add_argument("--id", type=quantity)
    parser.add_argument("--vd", type=quantity)
    parser.add_argument("--grid", action="store_true")
    parser.add_argument("--table", action="store_true")
    args = parser.parse_args(argv)

    try:
        if args.table:
            runs = [(device, spice.corner(process, args.temp)) for device in (PAIR, LOAD) for process in ("tt", "ss", "ff")]
            results = []
            pool = ThreadPoolExecutor(max_workers=WORKERS)
            try:
                futures = [
                    pool.submit(
                        characterize, device["kind"], device["w"], device["l"], device["ng"], device["id"],
                        corner["process"], corner["vdd"], corner["temp"], corner["passives"],
                        folder=BUILD / f"table_{corner_stem(corner)}" / device["kind"],
                    )
                    for device, corner in runs
                ]
                results = [future.result() for future in futures]
            finally:
                pool.shutdown(wait=True, cancel_futures=True)
            print(default_table(results))
            return 0

        if args.corner is None:
            parser.error("--corner is needed unless --table is given")
        corner = spice.corner(args.corner, args.temp)

        if args.grid:
            path, points, results = run_grid(corner)
            print(grid_summary(points, results))
            print(f"grid = {len(results)} points in {path}")
            return 0

        device = dict(PAIR if args.kind == "pmos" else LOAD)
        for name in ("w", "l", "ng", "id"):
            if getattr(args, name) is not None:
                device[name] = getattr(args, name)
        folder = BUILD / f"single_{corner_stem(corner)}" / args.kind
        result = characterize(
            args.kind, device["w"], device["l"], device["ng"], device["id"],
            corner["process"], corner["vdd"], corner["temp"], corner["passives"], vd=args.vd, folder=folder,
        )
    except (DeviceError, spice.SpiceError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        if isinstance(value, (int, float)):
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
