import numpy as np
import pytest
from scipy.optimize import brentq

from krespike import measure
from krespike.measure import MeasureError

CLEAN_LOG = """
Circuit: thd bench

Doing analysis at TEMP = 37.000000 and TNOM = 27.000000

Initial Transient Solution
--------------------------
out                                    0.600012
No. of Data Rows : 4211
binary raw file "thd.raw"
Note: Simulation executed from .control section
Warning: Model issue on line 233 :
Unknown model type pspnqs103va - ignored
"""


def nonuniform_time(stop, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1e-6, 5e-6, size=int(stop / 2e-6) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


# LOG

def test_clean_log_passes():
    measure.check_log(CLEAN_LOG, "run.log")


@pytest.mark.parametrize("line", [
    "Note: Transient op started",
    "Note: Transient op finished successfully",
])
def test_transient_fallback_raises(line):
    with pytest.raises(MeasureError, match="bench/run.log.*transient"):
        measure.check_log(CLEAN_LOG + line + "\n", "bench/run.log")


@pytest.mark.parametrize("line", [
    "Error: no such vector v(outp)",
    "run simulation(s) aborted",
    "meas_tran: measure tdelay failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-3, timestep = 1e-18",
])
def test_error_lines_raise(line):
    with pytest.raises(MeasureError, match="bench/run.log"):
        measure.check_log(CLEAN_LOG + line + "\n", "bench/run.log")


@pytest.mark.parametrize("text", ["", "  \n\n"])
def test_empty_log_raises(text):
    with pytest.raises(MeasureError, match="bench/run.log.*empty"):
        measure.check_log(text, "bench/run.log")


# TONES

def test_tone_harmonics_on_nonuniform_steps():
    f0 = 1e3
    time = nonuniform_time(40e-3)
    signal = (0.6 + 0.2 * np.cos(2 * np.pi * f0 * time + 0.4)
              + 0.001 * np.cos(2 * np.pi * 2 * f0 * time - 1.0)
              + 0.002 * np.cos(2 * np.pi * 3 * f0 * time + 2.0))
    terms = measure.tone(time, signal, f0, t_start=20.37e-3)
    assert terms.cycles == 19
    assert terms.dc == pytest.approx(0.6, abs=1e-6)
    assert terms.amplitude[1] == pytest.approx(0.2, rel=1e-3)
    assert terms.phase[1] == pytest.approx(0.4, abs=1e-3)
    assert terms.amplitude[2] == pytest.approx(0.001, rel=1e-2)
    assert terms.amplitude[3] == pytest.approx(0.002, rel=1e-2)
    assert terms.phase[3] == pytest.approx(2.0, abs=1e-2)
    assert np.all(terms.amplitude[4:] < 1e-6)


def test_thd_of_known_harmonics():
    f0 = 1e3
    time = nonuniform_time(40e-3)
    amplitude = 2e-3
    signal = amplitude * (np.sin(2 * np.pi * f0 * time)
                          + 0.005 * np.sin(2 * np.pi * 2 * f0 * time + 0.3)
                          + 0.01 * np.sin(2 * np.pi * 3 * f0 * time + 1.1))
    thd = measure.thd_pct(time, signal, f0, t_start=20.37e-3)
    assert thd == pytest.approx(np.sqrt(1.25), rel=1e-2)


def test_tone_needs_two_whole_cycles():
    time = np.linspace(0, 21.9e-3, 5000)
    signal = np.sin(2 * np.pi * 1e3 * time)
    with pytest.raises(MeasureError, match="cycles"):
        measure.tone(time, signal, 1e3, t_start=20e-3)


def test_sine_fit_and_extrapolation():
    f0 = 1e3
    time = nonuniform_time(30e-3)
    signal = 0.1 + 3e-3 * np.cos(2 * np.pi * f0 * time) - 4e-3 * np.sin(2 * np.pi * f0 * time)
    fit = measure.fit_sine(time, signal, f0, 20.2e-3, 27.5e-3)
    assert fit.t_stop - fit.t_start == pytest.approx(7e-3)
    assert fit.amplitude == pytest.approx(5e-3, rel=1e-4)
    assert np.max(np.abs(fit(time) - signal)) < 1e-6


# NOISE

A_FLICKER = 3e-12
B_WHITE = 2e-15
EXACT = A_FLICKER * np.log(100) + B_WHITE * 4950


@pytest.mark.parametrize("per_decade, tolerance", [(3, 2e-2), (50, 1e-4)])
def test_integrate_psd_known_integral(per_decade, tolerance):
    frequency = np.logspace(1, 4, 3 * per_decade + 1)
    psd = A_FLICKER / frequency + B_WHITE
    assert measure.integrate_psd(frequency, psd, 50, 5e3) == pytest.approx(EXACT, rel=tolerance)


def test_integrate_psd_power_law_is_exact():
    frequency = np.logspace(1, 4, 7)
    assert measure.integrate_psd(frequency, A_FLICKER / frequency, 50, 5e3) == pytest.approx(
        A_FLICKER * np.log(100), rel=1e-12)
    assert measure.integrate_psd(frequency, np.full(7, B_WHITE), 50, 5e3) == pytest.approx(
        B_WHITE * 4950, rel=1e-12)


def test_integrate_psd_band_outside_data_raises():
    frequency = np.logspace(2, 4, 41)
    with pytest.raises(MeasureError, match="not inside"):
        measure.integrate_psd(frequency, A_FLICKER / frequency, 50, 5e3)
    with pytest.raises(MeasureError, match="empty"):
        measure.integrate_psd(frequency, A_FLICKER / frequency, 5e3, 200)


def test_rms_of_white_density():
    frequency = np.logspace(1, 4, 31)
    assert measure.rms(frequency, np.full(31, 10e-9), 50, 5e3) == pytest.approx(10e-9 * np.sqrt(4950))


# SWEEPS

def test_crossing_rising_against_falling():
    x = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    assert measure.crossing(x, y, 1.5, "rising") == pytest.approx(1.5)
    assert measure.crossing(x, y, 1.5, "falling") == pytest.approx(2.5)
    with pytest.raises(MeasureError, match="no rising crossing"):
        measure.crossing(x, y, 3.0, "rising")


def band_pass_db(frequency, f_low, f_high):
    s = 1j * frequency
    response = 100 * (s / f_low) / ((1 + s / f_low) * (1 + s / f_high))
    return 20 * np.log10(np.abs(response))


def test_corners_of_band_pass():
    frequency = np.logspace(-1, 6, 141)
    f_low, f_high = measure.corners_3db(frequency, band_pass_db(frequency, 10.0, 1e5), 1e3)
    assert f_low == pytest.approx(10.0, rel=5e-3)
    assert f_high == pytest.approx(1e5, rel=5e-3)


def test_corners_sweep_starting_too_close_to_midband_raises():
    frequency = np.logspace(np.log10(5.0), 6, 121)
    with pytest.raises(MeasureError, match="10 dB"):
        measure.corners_3db(frequency, band_pass_db(frequency, 10.0, 1e5), 1e3)


def test_corners_without_upper_crossing_raises():
    frequency = np.logspace(-1, 4, 101)
    with pytest.raises(MeasureError, match="upper"):
        measure.corners_3db(frequency, band_pass_db(frequency, 10.0, 1e5), 1e3)


def loop(frequency, gain, poles):
    response = np.full(frequency.shape, gain, dtype=complex)
    for pole in poles:
        response /= 1 + 1j * frequency / pole
    return response


def exact_margin(gain, poles):
    unity = brentq(lambda f: abs(loop(np.array([f]), gain, poles)[0]) - 1, poles[0], 1e12)
    return 180 - sum(np.degrees(np.arctan(unity / pole)) for pole in poles)


def test_phase_margin_of_stable_two_pole_loop():
    frequency = np.logspace(0, 9, 451)
    poles = (10.0, 1e5)
    margin = measure.phase_margin(frequency, loop(frequency, 1e4, poles))
    assert margin == pytest.approx(exact_margin(1e4, poles), abs=0.2)
    assert 40 < margin < 60


def test_phase_margin_of_unstable_three_pole_loop():
    frequency = np.logspace(0, 7, 351)
    poles = (10.0, 1e3, 1e4)
    margin = measure.phase_margin(frequency, loop(frequency, 1e4, poles))
    assert margin == pytest.approx(exact_margin(1e4, poles), abs=0.5)
    assert margin < -30


def test_phase_margin_without_unity_crossing_raises():
    frequency = np.logspace(0, 6, 61)
    with pytest.raises(MeasureError, match="never falls through 1"):
        measure.phase_margin(frequency, loop(frequency, 0.5, (10.0,)))


def test_least_margin_agrees_with_phase_margin_on_an_ordinary_loop():
    frequency = np.logspace(0, 9, 451)
    poles = (10.0, 1e5)
    margin, unity = measure.least_margin(frequency, loop(frequency, 1e4, poles))
    assert margin == pytest.approx(measure.phase_margin(frequency, loop(frequency, 1e4, poles)), abs=0.2)
    assert unity == pytest.approx(brentq(lambda f: abs(loop(np.array([f]), 1e4, poles)[0]) - 1, 10, 1e9),
                                  rel=0.01)


def test_least_margin_reads_the_angle_modulo_360_through_right_half_plane_poles():
    def gain(frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        resonance = 2 * np.pi * 4e3
        unstable_pair = resonance ** 2 / (s ** 2 - 0.05 * resonance * s + resonance ** 2)
        return 1e4 / (1 + s / (2 * np.pi * 10)) * unstable_pair / (1 + s / (2 * np.pi * 3e4))

    frequency = np.logspace(0, 7, 561)
    margin, unity = measure.least_margin(frequency, gain(frequency))
    exact = brentq(lambda f: abs(gain(f)) - 1, 4.5e3, 1e7)
    assert unity == pytest.approx(exact, rel=0.01)
    assert margin == pytest.approx(180 - abs(np.degrees(np.angle(gain(exact)))), abs=0.5)
    assert measure.phase_margin(frequency, gain(frequency)) > 180


def test_least_margin_takes_the_worst_of_several_crossings():
    def gain(frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        notch = 2 * np.pi * 1e3
        return 3 * (1 + s / (5 * notch) + (s / notch) ** 2) / ((1 + s / (2 * np.pi * 5e3)) ** 2
                                                                * (1 + s / (2 * np.pi * 2e4)))

    fine = np.logspace(0, 8, 200001)
    magnitude = np.abs(gain(fine))
    crossings = np.flatnonzero((magnitude[:-1] > 1) != (magnitude[1:] > 1))
    assert len(crossings) == 3
    exact = min(180 - abs(np.degrees(np.angle(gain(fine[i])))) for i in crossings)
    frequency = np.logspace(0, 8, 801)
    assert measure.least_margin(frequency, gain(frequency))[0] == pytest.approx(exact, abs=1.0)


def test_least_margin_without_unity_crossing_raises():
    frequency = np.logspace(0, 6, 61)
    with pytest.raises(MeasureError, match="never passes through 1"):
        measure.least_margin(frequency, loop(frequency, 0.5, (10.0,)))


# WORST CASE

@pytest.mark.parametrize("values", [[3.0, 1.5, 7.25], [7.25, 1.5, 3.0]])
def test_worst_in_both_orders(values):
    assert measure.worst(values, "min") == 1.5
    assert measure.worst(values, "max") == 7.25


def test_worst_rejects_unknown_kind_and_empty_list():
    with pytest.raises(MeasureError):
        measure.worst([1.0, 2.0], "mean")
    with pytest.raises(MeasureError):
        measure.worst([], "min")
