import re
from dataclasses import dataclass

import numpy as np
from scipy.special import exprel

POINTS_PER_CYCLE = 512

FALLBACK_NOTES = ("transient op started", "transient op finished", "transient operating point")
ERROR_NOTES = ("error:", "simulation(s) aborted", " failed!", "timestep too small")
ERROR_LINE = re.compile(r"^\s*error\b", re.IGNORECASE)


class MeasureError(ValueError):
    pass


# LOG

def check_log(text, source):
    """Raise MeasureError when the log is empty, failed or fell back to a transient op."""
    if not text or not text.strip():
        raise MeasureError(f"{source}: empty log")
    for line in text.splitlines():
        lowered = line.lower()
        for note in FALLBACK_NOTES:
            if note in lowered:
                raise MeasureError(f"{source}: operating point fell back to a transient ({line.strip()!r})")
        if ERROR_LINE.match(line) or any(note in lowered for note in ERROR_NOTES):
            raise MeasureError(f"{source}: {line.strip()}")


# INPUT CHECKS

def samples(x, y, name="x"):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError(f"{name} and its values must be 1-D of the same length, got {x.shape} and {y.shape}")
    if len(x) < 2:
        raise MeasureError(f"need at least two points, got {len(x)}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("values are not all finite")
    if np.any(np.diff(x) < 0):
        raise MeasureError(f"{name} is not increasing")
    return x, y


def frequency_samples(f, y):
    """Frequencies and their values, checked as samples() does, with f positive and strictly increasing."""
    f, y = samples(f, y, "frequency")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("frequencies must be positive and strictly increasing")
    return f, y


# TONES

@dataclass
class Tone:
    """Fourier terms of a periodic record.

    The record is dc + sum of amplitude[k] * cos(2 pi k f0 t + phase[k]) over
    harmonics k = 1..N, with t the absolute time of the record. Index 0 holds
    the DC term (amplitude |dc|, phase 0 or pi), so index k is harmonic k.
    """

    f0: float
    dc: float
    amplitude: np.ndarray      # peak
    phase: np.ndarray          # rad
    cycles: int
    t_start: float
    t_stop: float


def whole_cycles(t, f0, t_start, t_stop=None):
    """Start, stop and count of the largest whole number of cycles in [t_start, t_stop]."""
    if f0 <= 0:
        raise MeasureError(f"tone frequency must be positive, got {f0}")
    t_stop = t[-1] if t_stop is None else t_stop
    if t_start < t[0] or t_start >= t[-1]:
        raise MeasureError(f"start {t_start:g} s is outside the record {t[0]:g} to {t[-1]:g} s")
    if t_stop > t[-1] * (1 + 1e-12):
        raise MeasureError(f"stop {t_stop:g} s is beyond the end of the record {t[-1]:g} s")
    cycles = int(np.floor((t_stop - t_start) * f0 + 1e-9))
    if cycles < 2:
        raise MeasureError(f"{(t_stop - t_start) * f0:.3g} cycles of {f0:g} Hz from {t_start:g} s, need at least 2 whole")
    return t_start, t_start + cycles / f0, cycles


def uniform(t, y, t_start, cycles, f0, points_per_cycle=POINTS_PER_CYCLE):
    """Linear interpolation onto a uniform grid of whole cycles, end point excluded."""
    count = cycles * points_per_cycle
    grid = t_start + np.arange(count) / (points_per_cycle * f0)
    return grid, np.interp(grid, t, y)


def tone(t, y, f0, t_start, harmonics=10):
    """DC, fundamental and harmonics of y over whole cycles of f0 from t_start to the record end."""
    t, y = samples(t, y, "time")
    if harmonics < 1:
        raise MeasureError(f"harmonics must be at least 1, got {harmonics}")
    points_per_cycle = max(POINTS_PER_CYCLE, 8 * harmonics)
    start, stop, cycles = whole_cycles(t, f0, t_start)
    grid, values = uniform(t, np.real(y), start, cycles, f0, points_per_cycle)

    spectrum = np.fft.rfft(values) / len(values)
    bins = cycles * np.arange(harmonics + 1)
    terms = spectrum[bins]
    terms[1:] *= 2
    terms[1:] *= np.exp(-2j * np.pi * np.arange(1, harmonics + 1) * f0 * start)

    return Tone(
        f0=f0,
        dc=float(terms[0].real),
        amplitude=np.abs(terms),
        phase=np.angle(terms),
        cycles=cycles,
        t_start=start,
        t_stop=stop,
    )


def distortion_pct(terms):
    """100 * root of the summed powers of harmonics 2..N over the fundamental, from a Tone."""
    if terms.amplitude[1] == 0:
        raise MeasureError(f"no fundamental at {terms.f0:g} Hz")
    return 100 * np.sqrt(np.sum(terms.amplitude[2:] ** 2)) / terms.amplitude[1]


def thd_pct(t, y, f0, t_start, harmonics=10):
    """100 * root of the summed powers of harmonics 2..N over the fundamental."""
    return distortion_pct(tone(t, y, f0, t_start, harmonics))


@dataclass
class SineFit:
    """y = dc + a_cos cos(2 pi f0 t) + a_sin sin(2 pi f0 t), t absolute."""

    f0: float
    dc: float
    a_cos: float
    a_sin: float
    t_start: float
    t_stop: float

    @property
    def amplitude(self):
        return float(np.hypot(self.a_cos, self.a_sin))

    def __call__(self, t):
        angle = 2 * np.pi * self.f0 * np.asarray(t, dtype=float)
        return self.dc + self.a_cos * np.cos(angle) + self.a_sin * np.sin(angle)


def fit_sine(t, y, f0, t_start, t_stop):
    """Least-squares DC plus sine at f0 over whole cycles from t_start up to t_stop."""
    t, y = samples(t, y, "time")
    start, stop, cycles = whole_cycles(t, f0, t_start, t_stop)
    grid, values = uniform(t, y, start, cycles, f0)
    angle = 2 * np.pi * f0 * grid
    basis = np.column_stack([np.ones_like(grid), np.cos(angle), np.sin(angle)])
    (dc, a_cos, a_sin), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return SineFit(f0, float(dc), float(a_cos), float(a_sin), start, stop)


# NOISE

def log_log(f, psd, frequency):
    """Density at one frequency inside the grid, by interpolation in log f and log S."""
    index = int(np.clip(np.searchsorted(f, frequency) - 1, 0, len(f) - 2))
    f1, f2 = f[index], f[index + 1]
    s1, s2 = psd[index], psd[index + 1]
    if s1 <= 0 or s2 <= 0:
        return s1 + (s2 - s1) * (frequency - f1) / (f2 - f1)
    return s1 * (s2 / s1) ** (np.log(frequency / f1) / np.log(f2 / f1))


def integrate_psd(f, psd, f_low, f_high):
    """Integral of a density (units^2/Hz) from f_low to f_high, in units^2.

    Every interval of the grid is taken as a power law S1 (f/f1)^a, which is
    exact for a density that is straight on a log-log plot and matches the rule
    of ngspice's own integrated noise. An interval with a zero end is
    integrated by the trapezoid rule.
    """
    f, psd = frequency_samples(f, psd)
    psd = psd.astype(float)
    if np.any(psd < 0):
        raise MeasureError("density is negative")
    if not f_low < f_high:
        raise MeasureError(f"band {f_low:g} to {f_high:g} Hz is empty")

    # Snap edges onto the sweep ends, since ngspice writes 1e4 as 1.000000000000001e+04
    tolerance = 1e-9
    if abs(f_low - f[0]) <= tolerance * f[0]:
        f_low = f[0]
    if abs(f_high - f[-1]) <= tolerance * f[-1]:
        f_high = f[-1]
    if f_low < f[0] or f_high > f[-1]:
        raise MeasureError(f"band {f_low:g} to {f_high:g} Hz is not inside the data {f[0]:g} to {f[-1]:g} Hz")

    inside = (f > f_low) & (f < f_high)
    band_f = np.concatenate([[f_low], f[inside], [f_high]])
    band_s = np.concatenate([[log_log(f, psd, f_low)], psd[inside], [log_log(f, psd, f_high)]])

    f1, f2 = band_f[:-1], band_f[1:]
    s1, s2 = band_s[:-1], band_s[1:]
    positive = (s1 > 0) & (s2 > 0)
    span = np.log(f2 / f1)
    slope = np.zeros_like(span)
    slope[positive] = np.log(s2[positive] / s1[positive]) / span[positive]
    power_law = s1 * f1 * span * exprel((slope + 1) * span)
    trapezoid = 0.5 * (s1 + s2) * (f2 - f1)
    return float(np.sum(np.where(positive, power_law, trapezoid)))


def rms(f, density, f_low, f_high):
    """Root of the integrated square of an amplitude density (units/sqrt(Hz))."""
    return np.sqrt(integrate_psd(f, np.abs(np.asarray(density)) ** 2, f_low, f_high))


# SWEEPS

def crossing(x, y, level, direction):
    """First x where y passes level going 'rising' or 'falling', linearly interpolated."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise MeasureError(f"x and y must be 1-D of the same length, got {x.shape} and {y.shape}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("values are not all finite")
    if direction == "rising":
        found = np.flatnonzero((y[:-1] < level) & (y[1:] >= level))
    elif direction == "falling":
        found = np.flatnonzero((y[:-1] > level) & (y[1:] <= level))
    else:
        raise MeasureError(f"direction must be 'rising' or 'falling', got {direction!r}")
    if not len(found):
        raise MeasureError(f"no {direction} crossing of {level:g} between x = {x[0]:g} and {x[-1]:g}")
    i = found[0]
    return float(x[i] + (level - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))


def corners_3db(f, gain_db, f_mid):
    """Lower and upper -3 dB frequencies around f_mid, interpolated in log f."""
    f, gain_db = frequency_samples(f, gain_db)
    gain_db = gain_db.astype(float)
    if not f[0] < f_mid < f[-1]:
        raise MeasureError(f"midband {f_mid:g} Hz is not inside the sweep {f[0]:g} to {f[-1]:g} Hz")
    log_f = np.log10(f)
    log_mid = np.log10(f_mid)
    mid_db = float(np.interp(log_mid, log_f, gain_db))
    if mid_db - gain_db[0] < 10:
        raise MeasureError(
            f"sweep starts at {f[0]:g} Hz only {mid_db - gain_db[0]:.3g} dB below midband, it must start at least 10 dB down")
    level = mid_db - 3

    above = log_f > log_mid
    upper_x = np.concatenate([[log_mid], log_f[above]])
    upper_y = np.concatenate([[mid_db], gain_db[above]])
    below = log_f < log_mid
    lower_x = np.concatenate([[log_mid], log_f[below][::-1]])
    lower_y = np.concatenate([[mid_db], gain_db[below][::-1]])
    try:
        f_low = 10 ** crossing(lower_x, lower_y, level, "falling")
    except MeasureError as error:
        raise MeasureError(f"no lower -3 dB corner inside the sweep: {error}") from error
    try:
        f_high = 10 ** crossing(upper_x, upper_y, level, "falling")
    except MeasureError as error:
        raise MeasureError(f"no upper -3 dB corner inside the sweep: {error}") from error
    return f_low, f_high


def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from Middlebrook's voltage and current return ratios at one break point."""
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(f, loop_gain):
    """Phase margin in degrees at the first frequency where |T| falls through 1.

    T is the loop gain A*beta of a negative-feedback loop with the inversion of
    the summing point taken out, so T is positive and real at low frequency
    when the loop is stable there. The margin is PM = 180 + angle(T) at
    |T| = 1, with the angle unwrapped along the sweep from its first point.
    A return ratio measured as -A*beta must be negated before the call.
    """
    f, loop_gain = frequency_samples(f, loop_gain)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if np.any(loop_gain == 0):
        raise MeasureError("loop gain is zero at some frequency")
    log_f = np.log10(f)
    magnitude_db = 20 * np.log10(np.abs(loop_gain))
    phase_deg = np.degrees(np.unwrap(np.angle(loop_gain)))
    try:
        log_unity = crossing(log_f, magnitude_db, 0.0, "falling")
    except MeasureError as error:
        raise MeasureError(f"|T| never falls through 1 inside the sweep: {error}") from error
    return float(180 + np.interp(log_unity, log_f, phase_deg))


def least_margin(f, loop_gain):
    """Least distance in degrees of angle(T) from 180 at every frequency where |T| passes through 1.

    The angle is read modulo 360 degrees. When the network with the loop opened has right-half-plane
    poles, the phase of T rises by 180 degrees through them, and the angle unwrapped from the first
    point no longer gives the margin, but its distance from 180 degrees does, once the closed loop is
    known to be stable. Returns the margin and its frequency.
    """
    f, loop_gain = frequency_samples(f, loop_gain)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if np.any(loop_gain == 0):
        raise MeasureError("loop gain is zero at some frequency")
    magnitude_db = 20 * np.log10(np.abs(loop_gain))
    above = magnitude_db > 0
    found = np.flatnonzero(above[:-1] != above[1:])
    if not len(found):
        raise MeasureError(f"|T| never passes through 1 between {f[0]:g} and {f[-1]:g} Hz")
    margins = []
    for i in found:
        share = magnitude_db[i] / (magnitude_db[i] - magnitude_db[i + 1])
        step = np.angle(loop_gain[i + 1] / loop_gain[i])
        angle = np.degrees(np.angle(loop_gain[i]) + share * step)
        angle = (angle + 180) % 360 - 180
        unity = f[i] * (f[i + 1] / f[i]) ** share
        margins.append((180 - abs(angle), float(unity)))
    return min(margins)


# WORST CASE

def worst(values, kind):
    """Smallest ('min') or largest ('max') of the values."""
    values = np.asarray(list(values), dtype=float)
    if not len(values):
        raise MeasureError("no values to choose from")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"values are not all finite: {values.tolist()}")
    if kind == "min":
        return float(np.min(values))
    if kind == "max":
        return float(np.max(values))
    raise MeasureError(f"kind must be 'min' or 'max', got {kind!r}")
