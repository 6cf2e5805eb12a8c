import sys
from pathlib import Path

import numpy as np

from krespike import measure, post
from krespike.measure import MeasureError
from krespike.post import PostError

# NOMINAL CHECK
# The reading uses these fixed values only, never the corner's own Cz or gain.
TONE_HZ = 1e3
DRIVE_V = 0.1                  # ztest amplitude, peak
GAIN = 100.0                   # 40 dB
CZ_F = 0.5e-12
LOAD_OHM = 200e3               # known load of the one-point calibration, resistive

# ELECTRODE NODE
# With inn following inp, the pair's gate capacitance is bootstrapped, so inp holds little more than
# Cf and its copy. The sum is 8.33 pF, where the extracted channel holds 8.06, 8.35 and 8.67 pF at
# ff, tt and ss.
LEAD_F = 2e-12                 # shunt of the lead to the bath
PLATE_F = 2.8e-12              # Cin's bottom plate
CIN_F = 140e-12
INP_F = 3.1e-12                # Cf1 and its copy 2.75 pF, sink, units, settle gate, pair and wire
# The amplitude alone does not tell a resistive electrode from a capacitive one, so an unknown
# electrode is corrected as one at -30 degrees, halfway in sin(phase) between the two. The correction
# then errs by at most half of omega C |Z| either way (2.6 % at 1 MOhm). The known load is corrected
# at its own phase.
ELECTRODE_PHASE_DEG = -30.0

SELECT_AFTER_S = 2e-3          # out is compared this long after zsel rises
SELECT_BEFORE_S = 1e-3         # and this long before, where the two runs must agree
SELECT_AGREEMENT_V = 10e-6     # most that they may differ there


# READING

def node_capacitance():
    """Fixed capacitance of the electrode node: lead, bottom plate, Cz, and Cin in series with inp."""
    return LEAD_F + PLATE_F + CZ_F + CIN_F * INP_F / (CIN_F + INP_F)


def node_magnitude(out_amplitude):
    """|Z| of the electrode node from out's amplitude at the tone, by nominal gain, Cz and drive."""
    return out_amplitude / (GAIN * 2 * np.pi * TONE_HZ * CZ_F * DRIVE_V)


def electrode_magnitude(node_ohm, phase_deg=ELECTRODE_PHASE_DEG, source="reading"):
    """|Z| of an electrode of the given phase whose parallel with the node capacitance reads node_ohm."""
    if not (np.isfinite(node_ohm) and node_ohm > 0):
        raise PostError(f"{source}: node impedance {node_ohm!r} Ohm is not positive")
    susceptance = 2 * np.pi * TONE_HZ * node_capacitance()
    phase = np.radians(phase_deg)
    radicand = node_ohm**-2 - (susceptance * np.cos(phase)) ** 2
    conductance = susceptance * np.sin(phase) + np.sqrt(max(radicand, 0.0))
    if radicand <= 0 or conductance <= 0:
        raise PostError(f"{source}: {node_ohm / 1e6:.4g} MOhm is not below the node's own "
                        f"{1e-6 / susceptance:.4g} MOhm, so no electrode can be read")
    return 1 / conductance


def site_impedance(rseal, re, ce, rspread, frequency=TONE_HZ):
    """Complex impedance of the bench's electrode model without its lead shunt."""
    layer = re / (1 + 2j * np.pi * frequency * re * ce)
    return rseal + layer + rspread


def error_pct(read, true):
    return 100 * (read - true) / true


# RECORDS

def tone_amplitude(path):
    """Amplitude of out - vref at the tone, after checking that the drive is the nominal one."""
    plot = post.plot_holding(path, "frequency")
    frequency = np.real(post.vector(plot, "frequency", path))
    if len(frequency) != 1 or not np.isclose(frequency[0], TONE_HZ, rtol=1e-9):
        raise PostError(f"{path}: expected one point at {TONE_HZ:g} Hz, found {frequency.tolist()}")
    output = post.vector(plot, "v(out)", path) - post.vector(plot, "v(vref)", path)
    drive = post.vector(plot, "v(drive)", path)
    if not np.all(np.isfinite(output)) or not np.all(np.isfinite(drive)):
        raise PostError(f"{path}: values are not all finite")
    if not np.isclose(abs(drive[0]), DRIVE_V, rtol=1e-6):
        raise PostError(f"{path}: the drive is {abs(drive[0]):.6g} V, the reading assumes {DRIVE_V:g} V")
    amplitude = float(abs(output[0]))
    if amplitude <= 0:
        raise PostError(f"{path}: out carries no tone")
    return amplitude


def electrode_values(log, prefix, path):
    names = ("rseal_ohm", "re_ohm", "ce_f", "rspread_ohm")
    values = [post.log_figure(log, f"{prefix}_{name}", path) for name in names]
    for name, value in zip(names, values):
        if not value > 0:
            raise PostError(f"{path}: {prefix}_{name} = {value:g} is not positive")
    return site_impedance(*values)


def transient(path):
    plot = post.plot_holding(path, "time")
    try:
        time, output = measure.samples(post.vector(plot, "time", path),
                                       post.vector(plot, "v(out)", path) - post.vector(plot, "v(vref)", path), "time")
        time, select = measure.samples(time, post.vector(plot, "v(zsel)", path), "time")
    except MeasureError as error:
        raise PostError(f"{path}: {error}") from error
    return time, output, select


def select_step(path, idle_path, supply):
    """Largest difference of out from the run without selection, after zsel rises and before it."""
    time, output, select = transient(path)
    idle_time, idle_output, idle_select = transient(idle_path)
    if np.any(idle_select > supply / 2):
        raise PostError(f"{idle_path}: zsel rises in the run without selection")
    try:
        edge = measure.crossing(time, select, supply / 2, "rising")
    except MeasureError as error:
        raise PostError(f"{path}: zsel: {error}") from error
    if np.any((select[1:] < supply / 2) & (select[:-1] >= supply / 2)):
        raise PostError(f"{path}: zsel falls again after it rises")
    start, stop = edge - SELECT_BEFORE_S, edge + SELECT_AFTER_S
    for where, record in ((path, time), (idle_path, idle_time)):
        if start < record[0] or stop > record[-1]:
            raise PostError(f"{where}: the record {record[0]:g} to {record[-1]:g} s does not hold "
                            f"{start:.6g} to {stop:.6g} s around the edge at {edge:.6g} s")
    earlier = (time >= start) & (time < edge)
    later = (time > edge) & (time <= stop)
    if np.count_nonzero(earlier) < 2 or np.count_nonzero(later) < 2:
        raise PostError(f"{path}: fewer than 2 points on one side of the edge at {edge:.6g} s")
    difference = np.abs(output - np.interp(time, idle_time, idle_output))
    step, before = float(np.max(difference[later])), float(np.max(difference[earlier]))
    if before > SELECT_AGREEMENT_V:
        raise PostError(f"{path} and {idle_path} differ by {before * 1e6:.3g} uV before zsel rises, "
                        f"so their difference after it is no step")
    return step, before


# FIGURES

def figures(folder):
    folder = Path(folder)
    log_path = folder / "run.log"
    try:
        log = log_path.read_text(errors="replace")
    except OSError as error:
        raise PostError(f"{log_path}: cannot be read ({error.strerror or error})") from error
    measure.check_log(log, str(log_path))
    post.check_operating_point(log, log_path)

    # Site reading
    site_path = folder / "impedance_site.raw"
    out_amplitude = tone_amplitude(site_path)
    read = electrode_magnitude(node_magnitude(out_amplitude), source=str(site_path))
    site = abs(electrode_values(log, "site", log_path))

    # One-point calibration on the known load
    load_path = folder / "impedance_load.raw"
    load = electrode_values(log, "load", log_path)
    if not (np.isclose(abs(load), LOAD_OHM, rtol=1e-3) and abs(np.angle(load, deg=True)) < 0.1):
        raise PostError(f"{log_path}: the known load is {abs(load):.6g} Ohm at {np.angle(load, deg=True):.3g} "
                        f"degrees, not {LOAD_OHM:g} Ohm of resistance")
    load_read = electrode_magnitude(node_magnitude(tone_amplitude(load_path)), np.degrees(np.angle(load)),
                                    str(load_path))
    scale = abs(load) / load_read

    supply = post.log_figure(log, "op_vdd_v", log_path)
    step, before = select_step(folder / "select.raw", folder / "select_idle.raw", supply)
    signed = error_pct(read, site)
    return {
        "impedance_out_mv": 1e3 * out_amplitude,
        "impedance_read_kohm": 1e-3 * read,
        "impedance_site_kohm": 1e-3 * site,
        "impedance_error_pct": abs(signed),
        "impedance_signed_error_pct": signed,
        "impedance_calibration_scale": scale,
        "impedance_calibrated_error_pct": abs(error_pct(scale * read, site)),
        "select_step_mv": 1e3 * step,
        "select_before_mv": 1e3 * before,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m krespike.impedance", file=sys.stderr)
        return 2
    return post.run("impedance", figures)


if __name__ == "__main__":
    sys.exit(main())
