import os
import re
import sys
from pathlib import Path

import numpy as np

from krespike import measure
from krespike.measure import MeasureError
from krespike.rawfile import RawFileError, read_raw

TONE_HZ = 1e3
SETTLE_S = 20e-3
BAND_HZ = (50.0, 5e3)
SUM_LIMIT_DB = 0.1
PARTS_TOLERANCE = 1e-6         # relative, parts of a device against its total
SETTLE_BAND_V = 10e-3         # out within this of its level after start-up or a gain change
SPIKE_BEFORE_S = 1.5e-3
SPIKE_AFTER_S = 3e-3
TONE_GAP_S = 1e-3              # tone fit stops this long before the spike trough
BLANKING_TAUS = 5              # gain change: out settles within this many tau_L of the setting entered
WAIT_TAUS = 10                 # least wait after a gain edge, in tau_L of the setting entered
LEVEL_GUARD_S = 0.1e-3         # out is read this long before a gain edge or the end of the run
LEVEL_DRIFT_V = 1e-3           # largest span of out over the last two tau_L of a wait
JUMP_DELAY_S = 1e-3            # jump read this long after a gain edge, once the loop's own transient is over

LOG_ONLY = ("ac", "follower_loop", "servo_loop", "cmrr", "power")
KINDS = ("thermal", "flicker", "shot", "other")
THERMAL_LABELS = {"idid", "ididedge", "rdrain", "rsource", "rgate", "rbulk", "rwell", "rjund", "rjuns"}
SHOT_LABELS = {"igs", "igd", "igig", "ibs", "ibd"}

# Operating-point bounds of the channel benches (benches/opcheck.sp prints the figures)
OPERATING_POINT_BENCHES = ("ac", "noise", "thd", "loop", "servo_loop", "cmrr", "power", "channel", "gain_change")
REPLICA_MV = 10.0              # replica gate from vref
INPUT_MV = 30.0                # inp from vref
INVERTING_MV = 1.0             # inn from inp
SERVO_MARGIN_V = 0.1           # vc from either end of the servo amplifier's range
OFFSET_BUDGET_MV = ((1.08, 70.0), (1.2, 130.0), (1.32, 150.0))     # room for 0.4 Vpp at out, by supply
STILLNESS = {                  # largest move over the 20 ms transient that follows the operating point
    "still_start_out_mv": 1.0,
    "still_inp_uv": 500.0,
    "still_out_mv": 10.0,
    "still_replica_uv": 500.0,
    "still_vc_mv": 5.0,
}


class PostError(RuntimeError):
    pass


# VECTORS

def bare(name):
    """Vector name without the v( ) that ngspice puts around some of them."""
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def columns(plot):
    """(bare name, vector) for every column of a plot, duplicates included."""
    return [(bare(written), plot.vectors[key]) for key, written in zip(plot.variables, plot.names)]


def vector(plot, name, path):
    found = [values for written, values in columns(plot) if written == bare(name)]
    if not found:
        raise PostError(f"{path}: plot '{plot.plotname}' has no vector '{name}'")
    if len(found) > 1:
        raise PostError(f"{path}: plot '{plot.plotname}' holds '{name}' {len(found)} times")
    return found[0]


def plot_holding(path, name):
    plots = read_raw(path)
    for plot in plots:
        if any(written == bare(name) for written, _ in columns(plot)):
            return plot
    raise PostError(f"{path}: no plot holds a vector '{name}'")


def log_figure(text, name, path):
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", re.MULTILINE)
    values = set()
    for match in pattern.finditer(text):
        try:
            values.add(float(match.group(1)))
        except ValueError:
            raise PostError(f"{path}: unparsable line '{match.group(0).strip()}'") from None
    if not values:
        raise PostError(f"{path}: no line '{name} = ...'")
    if len(values) > 1:
        raise PostError(f"{path}: '{name}' is given {len(values)} different values")
    return values.pop()


# OPERATING POINT

def offset_budget_mv(vdd):
    """Output offset that leaves room for a 0.4 Vpp swing at this supply, held flat beyond the corners."""
    supplies, budgets = zip(*OFFSET_BUDGET_MV)
    return float(np.interp(vdd, supplies, budgets))


def check_operating_point(log, path):
    """Raise PostError when the operating point that the bench printed lies outside its bounds."""
    names = ("op_vdd_v", "op_inp_mv", "op_inn_mv", "op_out_mv", "op_replica_mv", "op_vc_v", "op_servo_tail_v")
    point = {name: log_figure(log, name, path) for name in (*names, *STILLNESS)}
    budget = offset_budget_mv(point["op_vdd_v"])
    bounds = (
        ("replica gate - vref", point["op_replica_mv"], REPLICA_MV, "mV"),
        ("inp - vref", point["op_inp_mv"], INPUT_MV, "mV"),
        ("inn - inp", point["op_inn_mv"], INVERTING_MV, "mV"),
        ("out - vref", point["op_out_mv"], budget, "mV"),
    )
    faults = [f"{name} = {value:.4g} {unit} (bound {bound:g})" for name, value, bound, unit in bounds
              if not abs(value) <= bound]
    low, high = SERVO_MARGIN_V, point["op_servo_tail_v"] - SERVO_MARGIN_V
    if not low <= point["op_vc_v"] <= high:
        faults.append(f"vc = {point['op_vc_v']:.4g} V (servo range {low:g} to {high:.4g} V)")
    faults += [f"{name} = {point[name]:.4g} (bound {bound:g})" for name, bound in STILLNESS.items()
               if not abs(point[name]) <= bound]
    if faults:
        raise PostError(f"{path}: operating point outside its bounds: {'; '.join(faults)}")


# LOOP

def injected_gain(voltage_path, current_path, returned, forward, through):
    """Frequencies and loop gain from Middlebrook's voltage and current injections.

    returned and forward are the nodes on either side of the voltage source, through its current."""
    voltage = plot_holding(voltage_path, "frequency")
    current = plot_holding(current_path, "frequency")
    frequency = np.real(vector(voltage, "frequency", voltage_path))
    if not np.array_equal(frequency, np.real(vector(current, "frequency", current_path))):
        raise PostError(f"{voltage_path} and {current_path} hold different frequencies")
    returned = vector(voltage, returned, voltage_path)
    forward = vector(voltage, forward, voltage_path)
    through = vector(current, through, current_path)
    if np.any(forward == 0) or np.any(through == -1):
        raise PostError(f"{voltage_path}: an injection ratio has a zero denominator")
    return frequency, measure.middlebrook(-returned / forward, -through / (1 + through))


def injected_loop(voltage_path, current_path, returned, forward, through):
    """Phase margin and unity-gain frequency from Middlebrook's voltage and current injections."""
    frequency, gain = injected_gain(voltage_path, current_path, returned, forward, through)
    try:
        margin = measure.phase_margin(frequency, gain)
        unity = 10 ** measure.crossing(np.log10(frequency), 20 * np.log10(np.abs(gain)), 0.0, "falling")
    except MeasureError as error:
        raise PostError(f"{voltage_path}: {error}") from error
    return {"phase_margin_deg": margin, "unity_gain_hz": unity}


def loop(folder, log):
    """Phase margin of the OTA loop, broken at the gate of the inverting input."""
    return injected_loop(folder / "loop_voltage.raw", folder / "loop_current.raw", "v(xbench.xchannel.inn)",
                         "v(xbench.xchannel.gate)", "i(v.xbench.xchannel.vinject)")


# THD

def output_record(path):
    """Time and out - vref of a transient raw file."""
    plot = plot_holding(path, "time")
    time = vector(plot, "time", path)
    return time, vector(plot, "v(out)", path) - vector(plot, "v(vref)", path)


def thd(folder, log):
    path = folder / "thd.raw"
    time, output = output_record(path)
    try:
        terms = measure.tone(time, output, TONE_HZ, SETTLE_S)
        distortion = measure.distortion_pct(terms)
    except MeasureError as error:
        raise PostError(f"{path}: {error}") from error
    return {"thd_pct": distortion, "thd_fundamental_mv": 1e3 * terms.amplitude[1]}


# NOISE

def kind_of(label):
    label = label.strip().lower()
    if label in THERMAL_LABELS or "thermal" in label:
        return "thermal"
    if label == "flicker" or "flicker" in label or "1/f" in label:
        return "flicker"
    if label in SHOT_LABELS or "shot" in label:
        return "shot"
    return "other"


def split_devices(entries, path):
    """Device totals and their labelled parts from (name, values) pairs of one prefix.

    A name is a device when no other name is a prefix of it followed by '_'.
    Every other name is a part of the device it starts with.
    """
    names = {name for name, _ in entries}
    devices = {}
    for name, values in entries:
        if any(name.startswith(other + "_") for other in names if other != name):
            continue
        if name in devices:
            raise PostError(f"{path}: device noise '{name}' is written twice")
        devices[name] = {"total": values, "parts": []}
    for name, values in entries:
        if name in devices:
            continue
        owner = [device for device in devices if name.startswith(device + "_")]
        devices[owner[0]]["parts"].append((name[len(owner[0]) + 1:], values))
    return devices


def safe(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def kind_densities(device, total, parts, path):
    """Input-referred density (V^2/Hz) of each source kind of one device.

    PSP writes the label flicker twice for one device. Both copies are summed,
    so nothing is dropped, and the parts are then checked against the device
    total at every frequency. When they disagree the flicker share is
    taken as the total less the other kinds, since the total is the reliable
    figure.
    """
    densities = {kind: np.zeros_like(total) for kind in KINDS}
    if not parts:
        densities["other"] = total.copy()
        return densities, None
    for label, density in parts:
        densities[kind_of(label)] += density
    summed = sum(densities.values())
    if np.all(np.abs(summed - total) <= PARTS_TOLERANCE * total):
        return densities, None
    flicker = total - (densities["thermal"] + densities["shot"] + densities["other"])
    if np.any(flicker < -PARTS_TOLERANCE * total):
        raise PostError(f"{path}: parts of {device} other than flicker exceed its total")
    densities["flicker"] = np.maximum(flicker, 0.0)
    worst = np.max(np.abs(np.sqrt(summed / total) - 1))
    note = f"{device}: parts differ from the total by up to {100 * worst:.3g} %, flicker taken as the remainder"
    return densities, note


def noise(folder, log):
    density_path = folder / "noise1.raw"
    total_path = folder / "noise2.raw"
    f_low, f_high = BAND_HZ

    # Densities and gain
    density = plot_holding(density_path, "inoise_spectrum")
    frequency = vector(density, "frequency", density_path)
    inoise = vector(density, "inoise_spectrum", density_path)
    onoise = vector(density, "onoise_spectrum", density_path)
    if np.any(inoise <= 0) or np.any(onoise <= 0):
        raise PostError(f"{density_path}: inoise_spectrum or onoise_spectrum is not positive at every frequency")
    gain_squared = onoise**2 / inoise**2

    def band_power(input_density):
        try:
            return measure.integrate_psd(frequency, input_density, f_low, f_high)
        except MeasureError as error:
            raise PostError(f"{density_path}: {error}") from error

    entries = [(name[len("onoise_"):], values) for name, values in columns(density)
               if name.startswith("onoise_") and name != "onoise_spectrum"]
    devices = split_devices(entries, density_path)
    if not devices:
        raise PostError(f"{density_path}: no per-device onoise_ vectors (is points per summary set?)")

    # Integrated totals
    totals = plot_holding(total_path, "inoise_total")
    input_total = vector(totals, "inoise_total", total_path)
    output_total = vector(totals, "onoise_total", total_path)
    if len(input_total) != 1 or len(output_total) != 1:
        raise PostError(f"{total_path}: integrated noise should hold one point, holds {len(input_total)}")
    output_entries = [(name[len("onoise_total_"):], values) for name, values in columns(totals)
                      if name.startswith("onoise_total_")]
    output_devices = split_devices(output_entries, total_path)
    if set(output_devices) != set(devices):
        missing = sorted(set(devices) ^ set(output_devices))
        raise PostError(f"{density_path} and {total_path} list different devices: {', '.join(missing)}")

    # Per device, referred to the input
    rows = []
    notes = []
    for device, found in devices.items():
        total = found["total"] ** 2 / gain_squared
        parts = [(label, values**2 / gain_squared) for label, values in found["parts"]]
        densities, note = kind_densities(device, total, parts, density_path)
        if note:
            notes.append(note)
        powers = {kind: band_power(densities[kind]) for kind in KINDS}
        rows.append((device, band_power(total), powers))
    names = [safe(device) for device, _, _ in rows]
    if len(set(names)) != len(names):
        raise PostError(f"{density_path}: device names collide once made safe: {', '.join(sorted(names))}")

    input_uvrms = 1e6 * float(input_total[0])
    integrated_uvrms = 1e6 * np.sqrt(band_power(inoise**2))
    parts_sum_uvrms = 1e6 * np.sqrt(sum(total for _, total, _ in rows))
    output_sum = np.sqrt(sum(float(found["total"][0]) ** 2 for found in output_devices.values()))
    if input_uvrms <= 0 or output_total[0] <= 0:
        raise PostError(f"{total_path}: integrated noise is not positive")
    parts_error_db = 20 * np.log10(parts_sum_uvrms / input_uvrms)
    sum_error_db = 20 * np.log10(output_sum / float(output_total[0]))

    figures = {"input_uvrms": input_uvrms, "input_integrated_uvrms": integrated_uvrms}
    for name, (device, total, powers) in zip(names, rows):
        figures[f"part_{name}_uvrms"] = 1e6 * np.sqrt(total)
        for kind in KINDS:
            figures[f"part_{name}_{kind}_uvrms"] = 1e6 * np.sqrt(powers[kind])
    figures.update(parts_sum_uvrms=parts_sum_uvrms, parts_error_db=parts_error_db, sum_error_db=sum_error_db)

    # Table for post.log
    print(f"input-referred noise, {f_low:g} Hz to {f_high:g} Hz (uVrms)", file=sys.stderr)
    print(f"{'device':40s} {'total':>9s} {'share':>7s}" + "".join(f" {kind:>9s}" for kind in KINDS), file=sys.stderr)
    for device, total, powers in sorted(rows, key=lambda row: -row[1]):
        share = 100 * total / (parts_sum_uvrms * 1e-6) ** 2 if parts_sum_uvrms > 0 else 0.0
        cells = "".join(f" {1e6 * np.sqrt(powers[kind]):9.4g}" for kind in KINDS)
        print(f"{device:40s} {1e6 * np.sqrt(total):9.4g} {share:6.2f}%{cells}", file=sys.stderr)
    for note in notes:
        print(f"note: {note}", file=sys.stderr)

    if abs(parts_error_db) > SUM_LIMIT_DB:
        raise PostError(
            f"{density_path}: devices sum to {parts_sum_uvrms:.4g} uVrms against inoise_total "
            f"{input_uvrms:.4g} uVrms of {total_path} (parts_error_db = {parts_error_db:.3g})")
    if abs(sum_error_db) > SUM_LIMIT_DB:
        raise PostError(
            f"{total_path}: devices sum to {output_sum:.4g} Vrms against onoise_total "
            f"{float(output_total[0]):.4g} Vrms (sum_error_db = {sum_error_db:.3g})")
    return figures


# CHANNEL

def residual_trough(time, values, fit, start, stop, path, name):
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 3:
        raise PostError(f"{path}: fewer than 3 points of {name} from {start:g} s to {stop:g} s")
    return float(np.min(values[window] - fit(time[window])))


def channel(folder, log):
    path = folder / "channel.raw"
    spike_time = log_figure(log, "spike_time_s", folder / "run.log")
    plot = plot_holding(path, "time")
    time = vector(plot, "time", path)
    site = vector(plot, "v(site)", path)
    output = vector(plot, "v(out)", path) - vector(plot, "v(vref)", path)

    start, stop = spike_time - SPIKE_BEFORE_S, spike_time + SPIKE_AFTER_S
    if start < SETTLE_S or stop > time[-1]:
        raise PostError(f"{path}: spike window {start:g} s to {stop:g} s is not inside {SETTLE_S:g} s to {time[-1]:g} s")
    try:
        site_fit = measure.fit_sine(time, site, TONE_HZ, SETTLE_S, spike_time - TONE_GAP_S)
        output_fit = measure.fit_sine(time, output, TONE_HZ, SETTLE_S, spike_time - TONE_GAP_S)
    except MeasureError as error:
        raise PostError(f"{path}: {error}") from error
    if site_fit.amplitude <= 0 or output_fit.amplitude <= 0:
        raise PostError(f"{path}: no {TONE_HZ:g} Hz tone in v(site) or at the output")

    site_trough = residual_trough(time, site, site_fit, start, stop, path, "v(site)")
    output_trough = residual_trough(time, output, output_fit, start, stop, path, "v(out) - v(vref)")
    if site_trough >= 0:
        raise PostError(f"{path}: v(site) has no spike trough near {spike_time:g} s")
    return {
        "tone_gain_db": 20 * np.log10(output_fit.amplitude / site_fit.amplitude),
        "spike_gain": output_trough / site_trough,
        "spike_in_uv": 1e6 * site_trough,
        "spike_out_mv": 1e3 * output_trough,
    }


# START-UP

def startup(folder, log):
    """Time after which out - vref stays within SETTLE_BAND_V of its level at the end of the run, with settle
    held low and with settle held by the reset until 320 us after the ramp."""
    figures = {}
    for name, path in (("startup_settle_s", folder / "startup.raw"),
                       ("startup_settle_with_reset_s", folder / "startup_reset.raw")):
        time, output = output_record(path)
        try:
            time, output = measure.samples(time, output, "time")
        except MeasureError as error:
            raise PostError(f"{path}: {error}") from error
        outside = np.flatnonzero(np.abs(output - output[-1]) > SETTLE_BAND_V)
        if not len(outside):
            raise PostError(f"{path}: out is within {SETTLE_BAND_V * 1e3:g} mV of its final level from the first point")
        figures[name] = float(time[outside[-1] + 1])
    return figures


# GAIN CHANGE

SETTING_ENTERED = {"rising": "34db", "falling": "40db"}


def logic_edges(time, values, threshold, path, name):
    """(time, 'rising' or 'falling') of every crossing of threshold, linearly interpolated."""
    above = values > threshold
    edges = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        fraction = (threshold - values[index]) / (values[index + 1] - values[index])
        edge = time[index] + fraction * (time[index + 1] - time[index])
        edges.append((float(edge), "rising" if above[index + 1] else "falling"))
    if sorted(direction for _, direction in edges) != ["falling", "rising"]:
        found = ", ".join(f"{direction} at {edge:.6g} s" for edge, direction in edges) or "none"
        raise PostError(f"{path}: {name} should cross {threshold:.4g} V once each way, crosses {found}")
    return edges


def settle_time(time, deviation, band, path, where):
    """Time at which deviation last comes back inside +-band."""
    outside = np.flatnonzero(np.abs(deviation) > band)
    if not len(outside):
        raise PostError(f"{path}: out never leaves {band * 1e3:g} mV of its level {where}, so the edge had no effect")
    last = outside[-1]
    if last == len(deviation) - 1:
        raise PostError(f"{path}: out is not back within {band * 1e3:g} mV of its level by the end of the wait {where}")
    target = np.sign(deviation[last]) * band
    fraction = (target - deviation[last]) / (deviation[last + 1] - deviation[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def gain_change(folder, log):
    """Settling of out after each edge of gain_low, against five tau_L of the setting it enters."""
    path = folder / "gain_change.raw"
    log_path = folder / "run.log"
    supply = log_figure(log, "op_vdd_v", log_path)
    corner_hz = {setting: log_figure(log, f"f_low_{setting}_hz", log_path) for setting in SETTING_ENTERED.values()}
    for setting, value in corner_hz.items():
        if not value > 0:
            raise PostError(f"{log_path}: f_low_{setting}_hz = {value:g} is not positive")

    plot = plot_holding(path, "time")
    time = vector(plot, "time", path)
    output = vector(plot, "v(out)", path) - vector(plot, "v(vref)", path)
    gain_low = vector(plot, "v(xbench.gain_low)", path)
    try:
        time, output = measure.samples(time, output, "time")
        time, gain_low = measure.samples(time, gain_low, "time")
    except MeasureError as error:
        raise PostError(f"{path}: {error}") from error
    edges = logic_edges(time, gain_low, supply / 2, path, "v(xbench.gain_low)")

    def at(moment):
        return float(np.interp(moment, time, output))

    if edges[0][0] - LEVEL_GUARD_S < time[0]:
        raise PostError(f"{path}: the record starts at {time[0]:g} s, less than {LEVEL_GUARD_S:g} s before the first edge")

    # Its level is the DC level that out returns to, read at the end of the wait (just before the next
    # edge or the end of the run), where out must have stayed within LEVEL_DRIFT_V for two tau_L.
    figures = {}
    ratios = []
    for index, (edge, direction) in enumerate(edges):
        setting = SETTING_ENTERED[direction]
        where = f"after the edge to {setting[:2]} dB at {edge:.6g} s"
        tau = 1 / (2 * np.pi * corner_hz[setting])
        end = (edges[index + 1][0] if index + 1 < len(edges) else time[-1]) - LEVEL_GUARD_S
        if end - edge < WAIT_TAUS * tau:
            raise PostError(f"{path}: the wait {where} lasts {end - edge:.4g} s, under {WAIT_TAUS} tau_L "
                            f"({WAIT_TAUS * tau:.4g} s)")
        tail = (time >= end - 2 * tau) & (time <= end)
        if np.count_nonzero(tail) < 2:
            raise PostError(f"{path}: fewer than 2 points in the last two tau_L of the wait {where}")
        span = float(np.ptp(output[tail]))
        if span > LEVEL_DRIFT_V:
            raise PostError(f"{path}: out still spans {span * 1e3:.3g} mV over the last two tau_L of the wait "
                            f"{where}, so it has no level to settle to")
        level = at(end)
        before = at(edge - LEVEL_GUARD_S)

        window = (time > edge) & (time <= end)
        settle = settle_time(time[window], output[window] - level, SETTLE_BAND_V, path, where) - edge
        five_tau = BLANKING_TAUS * tau
        ratios.append(settle / five_tau)
        figures.update({
            f"to_{setting}_offset_before_mv": 1e3 * before,
            f"to_{setting}_jump_mv": 1e3 * (at(edge + JUMP_DELAY_S) - before),
            f"to_{setting}_settle_ms": 1e3 * settle,
            f"to_{setting}_five_tau_ms": 1e3 * five_tau,
        })
    figures["gain_change_settled"] = measure.worst(ratios, "max")
    return figures


# MAIN

BENCHES = {"thd": thd, "noise": noise, "channel": channel, "loop": loop, "startup": startup,
           "gain_change": gain_change}


def figures(bench, folder):
    """Figures of one bench run folder, after its log has been checked."""
    if bench not in BENCHES and bench not in LOG_ONLY:
        raise PostError(f"unknown bench '{bench}' (known: {', '.join(sorted([*BENCHES, *LOG_ONLY]))})")
    folder = Path(folder)
    log_path = folder / "run.log"
    try:
        log = log_path.read_text(errors="replace")
    except OSError as error:
        raise PostError(f"{log_path}: cannot be read ({error.strerror or error})") from error
    measure.check_log(log, str(log_path))
    if bench in OPERATING_POINT_BENCHES:
        check_operating_point(log, log_path)
    if bench in LOG_ONLY:
        return {}
    return BENCHES[bench](folder, log)


def run(bench, figures_of):
    """Print the figures that figures_of(folder) finds in $SIGNOFF_DIR, or the reason that there are none."""
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise PostError("SIGNOFF_DIR is not set")
        if not Path(folder).is_dir():
            raise PostError(f"{folder}: SIGNOFF_DIR is not a folder")
        found = figures_of(Path(folder))
        for name, value in found.items():
            if not np.isfinite(value):
                raise PostError(f"{folder}: figure {name} is not finite ({value})")
    except (PostError, MeasureError, RawFileError) as error:
        print(f"post {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m krespike.post BENCH", file=sys.stderr)
        return 2
    bench = argv[0]
    return run(bench, lambda folder: figures(bench, folder))


if __name__ == "__main__":
    sys.exit(main())
