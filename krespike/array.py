import sys
from pathlib import Path

import numpy as np

from krespike import measure, post
from krespike.post import PostError, plot_holding, vector

SITES = 8
TONE_HZ = (1000.0, 1400.0, 1100.0, 1600.0, 1200.0, 1750.0, 1300.0, 1850.0)    # tone0_hz to tone7_hz of benches/array.sp
TONE_AMPLITUDE_V = 1e-3
NOMINAL_GAIN_DB = 40.0
START_S = 0.45e-3              # the tones start as reset's settle ends (323 us), and the upper corner's start transient decays
HOLD_READ_S = 150e-9           # the ADC's capacitor is read this long after sample falls
CLOSE_GUARD_S = 5e-9           # a site's own output is read this long before its gate closes
HARMONICS = (2, 3)
HARMONIC_GUARD_HZ = 60.0       # a harmonic this close to the aggressor is left out of that pair's fit
LINE_MV = 20.0                 # vline from vref at the operating point
DRIFT_MV = 10.0                # a site's fitted level and its drift over the record, from its operating point
GATES = [f"xarray.xmux.xgate{site}" for site in range(SITES)] + ["xarray.xmux.xreset"]

AGGRESSOR = 3                  # site whose source alone carries a tone in benches/array_crosstalk.sp
AGGRESSOR_HZ = 2000.0          # tone3_hz of that deck
FLOOR_HZ = 7000.0              # no tone or harmonic lies within one over the record of it, so a fit here reads the method's own floor
LEAST_CYCLES = 2.0             # over one cycle a tone and a linear drift correlate at about -0.78

SAMPLE_RATE_HZ = 25e3
BAND_HZ = (50.0, 5e3)
FOLDS = 400                    # images on each side of the band that the noise estimate adds


# OPERATING POINT

def operating_point(plot, path):
    """Figures of the first point of a plot, which is the operating point that Newton accepted."""
    def node(name):
        return float(np.real(vector(plot, f"v({name})", path)[0]))

    ref = node("vref")
    point = {
        "op_vdd_v": node("vdd"),
        "op_replica_mv": 1e3 * (node("xarray.xservo.gate") - ref),
        "op_vc_v": node("xarray.vc"),
        "op_servo_tail_v": node("xarray.xservo.xamp.tail"),
        "op_vline_mv": 1e3 * (node("xarray.vline") - ref),
    }
    for site in range(SITES):
        point[f"op_inp{site}_mv"] = 1e3 * (node(f"xarray.inp{site}") - ref)
        point[f"op_inn{site}_mv"] = 1e3 * (node(f"xarray.inn{site}") - node(f"xarray.inp{site}"))
        point[f"op_out{site}_mv"] = 1e3 * (node(f"xarray.out{site}") - ref)
    return point


def check_operating_point(point, path):
    """Raise PostError when a site, the servo or the line rail left its bounds at the operating point."""
    budget = post.offset_budget_mv(point["op_vdd_v"])
    limits = {"op_replica_mv": post.REPLICA_MV, "op_vline_mv": LINE_MV}
    for site in range(SITES):
        limits.update({f"op_inp{site}_mv": post.INPUT_MV, f"op_inn{site}_mv": post.INVERTING_MV,
                       f"op_out{site}_mv": budget})
    faults = [f"{name} = {point[name]:.4g} mV (bound {limit:g})" for name, limit in limits.items()
              if not abs(point[name]) <= limit]
    high = point["op_servo_tail_v"] - post.SERVO_MARGIN_V
    if not post.SERVO_MARGIN_V <= point["op_vc_v"] <= high:
        faults.append(f"vc = {point['op_vc_v']:.4g} V (servo range {post.SERVO_MARGIN_V:g} to {high:.4g} V)")
    if faults:
        raise PostError(f"{path}: operating point outside its bounds: {'; '.join(faults)}")


# EDGES

def crossings(time, values, level, direction):
    """Times at which values cross level, rising or falling, by linear interpolation."""
    above = values > level
    if direction == "rising":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def intervals(time, conducting):
    """(start, stop) of every stretch over which conducting holds, those cut by the record's ends dropped."""
    change = np.flatnonzero(np.diff(conducting.astype(int)))
    starts = [time[i + 1] for i in change if conducting[i + 1]]
    stops = [time[i + 1] for i in change if not conducting[i + 1]]
    if stops and starts and stops[0] < starts[0]:
        stops = stops[1:]
    return list(zip(starts, stops))


def gate_gap(time, drives, vdd, path):
    """Least time between one gate opening and the next one closing, and each gate's closing times.

    A gate conducts while its nmos drive is above vdd/2 or its pmos drive below it.
    """
    closed = []
    closings = {}
    for gate, (on, off) in drives.items():
        stretches = intervals(time, (on > vdd / 2) | (off < vdd / 2))
        if not stretches:
            raise PostError(f"{path}: gate {gate} never closed")
        closings[gate] = np.array([start for start, _ in stretches])
        closed += [(start, stop, gate) for start, stop in stretches]
    closed.sort()
    gaps = [later[0] - earlier[1] for earlier, later in zip(closed, closed[1:])]
    if not gaps:
        raise PostError(f"{path}: fewer than two gate closings")
    return min(gaps), closings


# SAMPLES

def sample_sites(hold, frame_at_hold, vdd, path):
    """Site of every hold, counted from the holds taken while frame is high (site 0)."""
    first = np.flatnonzero(frame_at_hold > vdd / 2)
    if len(first) == 0:
        raise PostError(f"{path}: frame is never high at a hold")
    sites = (np.arange(len(hold)) - first[0]) % SITES
    framed = frame_at_hold > vdd / 2
    if not np.array_equal(framed, sites == 0):
        raise PostError(f"{path}: frame is high at holds other than every eighth one")
    return sites


def design(time, frequencies, span):
    """Level, drift and a sine and cosine at each frequency."""
    columns = [np.ones_like(time), (time - time.mean()) / span]
    for frequency in frequencies:
        angle = 2 * np.pi * frequency * time
        columns += [np.cos(angle), np.sin(angle)]
    return np.column_stack(columns)


def fit(time, values, frequencies, span):
    """Least-squares level, drift and complex amplitude (cos - j sin) at each frequency."""
    basis = design(time, frequencies, span)
    if len(time) <= basis.shape[1]:
        raise PostError(f"{len(time)} samples cannot fit {basis.shape[1]} terms")
    solution, *_ = np.linalg.lstsq(basis, values, rcond=None)
    tones = solution[2::2] - 1j * solution[3::2]
    return solution[0], solution[1], tones


def own_terms(site, aggressor=None):
    """The site's tone and those of its harmonics that miss the aggressor's frequency."""
    own = TONE_HZ[site]
    terms = [own] + [h * own for h in HARMONICS]
    if aggressor is not None:
        terms = [f for f in terms if abs(f - aggressor) > HARMONIC_GUARD_HZ] + [aggressor]
    return terms


def tone_model(time, frequency, amplitude):
    return np.real(amplitude * np.exp(2j * np.pi * frequency * np.asarray(time)))


# RECORD

def settle_released(time, gate, vdd, path):
    """Raise PostError unless the settle gates are open from START_S to the end of the record."""
    late = (time >= START_S) & (gate > vdd / 2)
    if np.any(late):
        raise PostError(f"{path}: settle is still asserted at {time[late][0] * 1e3:.4g} ms, after the record"
                        f" starts at {START_S * 1e3:g} ms")


def held_samples(plot, path, vdd):
    """Hold times from START_S on, the site of each, and the held level from vref."""
    time = np.real(vector(plot, "time", path))
    ref = np.real(vector(plot, "v(vref)", path))
    held = np.real(vector(plot, "v(held)", path))
    sample = np.real(vector(plot, "v(sample)", path))
    frame = np.real(vector(plot, "v(frame)", path))
    measure.samples(time, held, "time")
    settle_released(time, np.real(vector(plot, "v(xarray.inp_gate)", path)), vdd, path)
    hold = crossings(time, sample, vdd / 2, "falling") + HOLD_READ_S
    hold = hold[(hold >= START_S) & (hold <= time[-1])]
    sites = sample_sites(hold, np.interp(hold, time, frame), vdd, path)
    level = np.interp(hold, time, held) - np.interp(hold, time, ref)
    return time, ref, hold, sites, level


# TRANSIENT

def transient(folder, log):
    path = folder / "array.raw"
    plot = plot_holding(path, "time")
    point = operating_point(plot, path)
    check_operating_point(point, path)
    vdd = point["op_vdd_v"]
    time, ref, hold, sites, level = held_samples(plot, path, vdd)
    supply = np.real(vector(plot, "i(vdd)", path))
    outputs = [np.real(vector(plot, f"v(xarray.out{site})", path)) for site in range(SITES)]
    drives = {gate: (np.real(vector(plot, f"v({gate}.on)", path)), np.real(vector(plot, f"v({gate}.off)", path)))
              for gate in GATES}

    # GATES
    gap, closings = gate_gap(time, drives, vdd, path)

    # HOLDS
    span = time[-1] - START_S

    figures = {}
    gains, amplitudes, worst_error = [], [], []
    for site in range(SITES):
        mine = sites == site
        t, y = hold[mine], level[mine]
        dc, drift, tones = fit(t, y, own_terms(site), span)
        amplitudes.append(tones[0])
        gains.append(20 * np.log10(abs(tones[0]) / TONE_AMPLITUDE_V))
        figures[f"gain{site}_db"] = gains[-1]
        operating = point[f"op_out{site}_mv"]
        if not (abs(1e3 * dc - operating) <= DRIFT_MV and abs(1e3 * drift) <= DRIFT_MV):
            raise PostError(f"{path}: site {site} level {1e3 * dc:.4g} mV and drift {1e3 * drift:.4g} mV over the"
                            f" record, from {operating:.4g} mV at the operating point (bound {DRIFT_MV:g} mV)")

        # Hold error: the held level against the site's own output as its gate closed, moved on by its tone
        closing = closings[f"xarray.xmux.xgate{site}"]
        before = np.searchsorted(closing, t) - 1
        if np.any(before < 0):
            raise PostError(f"{path}: a hold of site {site} comes before its gate closed")
        close = closing[before] - CLOSE_GUARD_S
        expected = (np.interp(close, time, outputs[site]) - np.interp(close, time, ref)
                    + tone_model(t, TONE_HZ[site], tones[0]) - tone_model(close, TONE_HZ[site], tones[0]))
        error = 1e3 * (y - expected)
        worst_error.append(error[np.argmax(np.abs(error))])
        figures[f"hold_error{site}_mv"] = worst_error[-1]
        figures[f"samples{site}"] = float(len(t))

    # PAIRWISE CROSSTALK
    # Tones 100 Hz apart over this record are not resolved, so each pair's fit also takes in the other
    # aggressors' tones. The figure is printed, and crosstalk is judged on benches/array_crosstalk.sp.
    worst = -np.inf
    for victim in range(SITES):
        mine = sites == victim
        for aggressor in range(SITES):
            if aggressor == victim:
                continue
            _, _, tones = fit(hold[mine], level[mine], own_terms(victim, TONE_HZ[aggressor]), span)
            worst = max(worst, 20 * np.log10(abs(tones[-1]) / abs(amplitudes[aggressor])))

    # POWER
    kept = time >= START_S
    current = -np.trapezoid(supply[kept], time[kept]) / (time[kept][-1] - time[kept][0])

    farthest = int(np.argmax(np.abs(np.array(gains) - NOMINAL_GAIN_DB)))
    figures.update({
        "tone_gain_db": gains[0],
        "worst_site_gain_db": gains[farthest],
        "pairwise_crosstalk_db": worst,
        "gate_gap_ns": 1e9 * gap,
        "hold_error_mv": worst_error[int(np.argmax(np.abs(worst_error)))],
        "site_power_uw": 1e6 * vdd * current / SITES,
    })
    figures.update({name: value for name, value in point.items() if name.startswith("op_out")})
    return figures


# QUIET VICTIMS

def quiet_victims(hold, sites, level, span):
    """Crosstalk from the aggressor's tone into each quiet victim's samples, and the fit's own floor.

    Each victim is fitted with a level, a drift and one tone alone, at the aggressor's frequency and
    at FLOOR_HZ, against the aggressor's own tone in its samples.
    """
    mine = sites == AGGRESSOR
    cycles = AGGRESSOR_HZ * (hold[mine][-1] - hold[mine][0]) if np.count_nonzero(mine) > 1 else 0.0
    if cycles < LEAST_CYCLES:
        raise PostError(f"the record holds {cycles:.3g} cycles of the aggressor's tone, under {LEAST_CYCLES:g}")
    _, _, tones = fit(hold[mine], level[mine], [AGGRESSOR_HZ], span)
    amplitude = abs(tones[0])
    if not amplitude > 0:
        raise PostError("the aggressor's own tone fits to zero")

    figures = {"aggressor_gain_db": 20 * np.log10(amplitude / TONE_AMPLITUDE_V)}
    leaks, floors = [], []
    for victim in range(SITES):
        if victim == AGGRESSOR:
            continue
        mine = sites == victim
        _, _, tones = fit(hold[mine], level[mine], [AGGRESSOR_HZ], span)
        leaks.append(20 * np.log10(abs(tones[0]) / amplitude))
        _, _, tones = fit(hold[mine], level[mine], [FLOOR_HZ], span)
        floors.append(20 * np.log10(abs(tones[0]) / amplitude))
        figures[f"crosstalk{victim}_db"] = leaks[-1]
    figures["crosstalk_db"] = max(leaks)
    figures["fit_floor_db"] = max(floors)
    return figures


def crosstalk(folder, log):
    path = folder / "array_crosstalk.raw"
    plot = plot_holding(path, "time")
    point = operating_point(plot, path)
    check_operating_point(point, path)
    time, _, hold, sites, level = held_samples(plot, path, point["op_vdd_v"])
    try:
        return quiet_victims(hold, sites, level, time[-1] - START_S)
    except PostError as error:
        raise PostError(f"{path}: {error}") from error


# NOISE

def noise(folder, log):
    """Input noise of site 0 through its closed gate, with the white noise that sampling folds into the band.

    The held level is sampled at 25 kS/s, so every image of the output density at f + k fs lands on f.
    """
    operating_path = folder / "array_op.raw"
    check_operating_point(operating_point(plot_holding(operating_path, "v(vref)"), operating_path), operating_path)
    gain_path = folder / "array_gain.raw"
    noise_path = folder / "array_noise.raw"
    gain_plot = plot_holding(gain_path, "frequency")
    frequency = np.real(vector(gain_plot, "frequency", gain_path))
    gain = np.abs(vector(gain_plot, "v(held)", gain_path))
    noise_plot = plot_holding(noise_path, "onoise_spectrum")
    noise_frequency = np.real(vector(noise_plot, "frequency", noise_path))
    density = np.real(vector(noise_plot, "onoise_spectrum", noise_path))
    measure.frequency_samples(frequency, gain)
    measure.frequency_samples(noise_frequency, density)
    if noise_frequency[0] < frequency[0] or noise_frequency[-1] > frequency[-1] * (1 + 1e-9):
        raise PostError(f"{noise_path} reaches beyond the frequencies of {gain_path}")
    gain = np.interp(np.log(noise_frequency), np.log(frequency), gain)
    frequency = noise_frequency
    if frequency[0] > BAND_HZ[0] or frequency[-1] < (FOLDS + 1) * SAMPLE_RATE_HZ:
        raise PostError(f"{noise_path}: frequencies {frequency[0]:g} to {frequency[-1]:g} Hz do not reach"
                        f" {BAND_HZ[0]:g} Hz and {(FOLDS + 1) * SAMPLE_RATE_HZ:g} Hz")

    band = np.geomspace(*BAND_HZ, 2000)
    power = np.interp(np.log(band), np.log(frequency), density ** 2)
    images = np.zeros_like(band)
    for k in range(1, FOLDS + 1):
        for image in (k * SAMPLE_RATE_HZ - band, k * SAMPLE_RATE_HZ + band):
            images += np.interp(np.log(image), np.log(frequency), density ** 2)
    in_band = np.interp(np.log(band), np.log(frequency), gain) ** 2
    direct = np.trapezoid(power / in_band, band)
    folded = np.trapezoid((power + images) / in_band, band)
    return {
        "held_input_uvrms": 1e6 * np.sqrt(direct),
        "sampled_input_uvrms": 1e6 * np.sqrt(folded),
        "folded_share_pct": 100 * (folded - direct) / direct,
    }


BENCHES = {"array": transient, "array_crosstalk": crosstalk, "array_noise": noise}


def figures(bench, folder):
    log_path = folder / "run.log"
    try:
        log = log_path.read_text()
    except OSError as error:
        raise PostError(f"{log_path}: cannot be read ({error.strerror or error})") from error
    measure.check_log(log, log_path)
    return BENCHES[bench](folder, log)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m krespike.array {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[0]
    return post.run(bench, lambda folder: figures(bench, folder))


if __name__ == "__main__":
    sys.exit(main())
