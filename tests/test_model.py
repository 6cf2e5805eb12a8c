import numpy as np
import pytest
from scipy import integrate

from krespike import measure, model


def response(f, f1, f2, fz):
    return (1 + (f / fz) ** 2) / ((1 + (f / f1) ** 2) * (1 + (f / f2) ** 2))


@pytest.mark.parametrize("f1, f2, fz", [(6.3e3, 1e6, 2e5), (2.8e3, 5e7, 4e6), (1e3, 3e3, 1e4)])
def test_thermal_integral_matches_quadrature(f1, f2, fz):
    expected, _ = integrate.quad(response, 50, 5e3, args=(f1, f2, fz), limit=200)
    assert model.thermal_integral(50, 5e3, f1, f2, fz) == pytest.approx(expected, rel=1e-9)


def test_thermal_integral_of_a_single_pole():
    # Far second pole and zero: f1 (atan(fb/f1) - atan(fa/f1))
    value = model.thermal_integral(50, 5e3, 6.3e3, 1e12, 1e12)
    assert value == pytest.approx(6.3e3 * (np.arctan(5e3 / 6.3e3) - np.arctan(50 / 6.3e3)), rel=1e-6)


@pytest.mark.parametrize("alpha", [0.8, 1.0, 1.2])
def test_flicker_integral_matches_quadrature(alpha):
    expected, _ = integrate.quad(lambda f: response(f, 6.3e3, 1e6, 2e5) / f ** alpha, 50, 5e3, limit=200)
    assert model.flicker_integral(50, 5e3, 6.3e3, 1e6, 2e5, alpha) == pytest.approx(expected, rel=1e-7)


def test_flicker_integral_flat_band_is_a_log():
    assert model.flicker_integral(50, 5e3, 1e12, 2e12, 1e13) == pytest.approx(np.log(100), rel=1e-9)


def test_current_integral():
    cin = 75e-12
    expected = (1 / 50 - 1 / 5e3) / (2 * np.pi * cin) ** 2
    assert model.current_integral(50, 5e3, cin) == pytest.approx(expected, rel=1e-12)
    assert model.current_integral(50, 5e3, 2 * cin) == pytest.approx(expected / 4, rel=1e-12)


def test_bad_arguments_raise():
    with pytest.raises(model.ModelError):
        model.thermal_integral(50, 5e3, 1e3, 1e3, 1e4)
    with pytest.raises(model.ModelError):
        model.flicker_integral(0, 5e3, 1e3, 1e6, 1e4)
    with pytest.raises(model.ModelError):
        model.partial_fractions(-1, 1e6, 1e4)


def channel(**changes):
    device = model.Device(gm=50e-6, white=4e-25, k=1e-24, alpha=1.0, area=1000e-12, cox=17.5e-3)
    load = model.Device(gm=10e-6, white=1e-25, k=5e-25, alpha=1.0, area=160e-12, cox=17.5e-3)
    values = dict(pair=device, load=load, cin=75e-12, cf=0.7e-12, cp=5e-12, gate_noise=3e-29,
                  sink_current=80e-12, pseudo_resistance=1e11, temp=37.0)
    values.update(changes)
    return model.Channel(**values)


def test_noise_gain_and_current_terms_scale():
    base = model.parts(channel())
    wide = model.parts(channel(cin=150e-12, cp=10e-12, cf=1.4e-12))
    # Gate and sink terms fall with Cin squared
    assert wide["gate_shot"] == pytest.approx(base["gate_shot"] / 4, rel=1e-9)
    assert wide["sink_shot"] == pytest.approx(base["sink_shot"] / 4, rel=1e-9)
    assert channel().noise_gain == pytest.approx((75 + 0.7 + 5) / 75)


def test_sink_shot_is_two_q_i_at_both_inputs():
    values = model.parts(channel())
    expected = 2 * 2 * model.CHARGE * 80e-12 * model.current_integral(50, 5e3, 75e-12)
    assert values["sink_shot"] == pytest.approx(expected, rel=1e-6)


def test_load_flicker_follows_the_gm_ratio_squared():
    low = model.parts(channel())["load_flicker"]
    high = model.parts(channel(load=model.Device(gm=20e-6, white=1e-25, k=5e-25, alpha=1.0,
                                                 area=160e-12, cox=17.5e-3)))["load_flicker"]
    assert high == pytest.approx(4 * low, rel=1e-9)


# CLOSED FORMS AGAINST QUADRATURE

@pytest.mark.parametrize("exponent", [0.0, 0.85, 1.0, 1.2, 2.0, 2.85, 3.0, 3.2])
@pytest.mark.parametrize("poles", [(6.3e3, 1e6, 2e5), (5.7e3, 1.2e5, 1.1e5), (1e3, 3e3, 1e4)])
def test_response_integral_matches_quadrature(exponent, poles):
    expected, _ = integrate.quad(lambda f: response(f, *poles) / f**exponent, 50, 5e3, limit=400)
    assert model.response_integral(50, 5e3, exponent, *poles) == pytest.approx(expected, rel=1e-8)


@pytest.mark.parametrize("exponent", [0.0, 0.9, 1.0, 2.0, 3.1])
def test_power_integral_matches_quadrature(exponent):
    expected, _ = integrate.quad(lambda f: f**-exponent, 50, 5e3, limit=400)
    assert model.power_integral(50, 5e3, exponent) == pytest.approx(expected, rel=1e-10)


def test_band_and_output_power_of_terms():
    terms = [(4e-16, 0.0), (2e-12, 1.0), (3e-9, 2.0)]
    poles = (6.3e3, 1e6, 2e5)
    inside, _ = integrate.quad(lambda f: model.density(terms, f), 50, 5e3, limit=400)
    assert model.band_power(terms) == pytest.approx(inside, rel=1e-9)
    out, _ = integrate.quad(lambda f: 1e4 * response(f, *poles) * model.density(terms, f), 50, 5e3, limit=400)
    assert model.output_power(terms, 100.0, poles) == pytest.approx(out, rel=1e-8)


def test_scaled_shifts_the_exponent():
    assert model.scaled([(2.0, 0.0), (3.0, 1.0)], 0.5, 2.0) == [(1.0, 2.0), (1.5, 3.0)]


# POWER-LAW FIT

def test_fit_power_law_recovers_a_known_density():
    f = np.logspace(0, 5, 51)
    values = 3e-29 + 4e-27 / f**1.25
    (white, zero), (amplitude, exponent) = model.fit_power_law(f, values)
    assert zero == 0.0
    assert white == pytest.approx(3e-29, rel=1e-3)
    assert amplitude == pytest.approx(4e-27, rel=1e-2)
    assert exponent == pytest.approx(1.25, abs=0.006)


@pytest.mark.parametrize("values", [
    np.full(51, np.nan), -np.ones(51), np.ones(50), np.r_[np.ones(25), 100 * np.ones(26)],
])
def test_fit_power_law_rejects_garbled_input(values):
    with pytest.raises(model.ModelError):
        model.fit_power_law(np.logspace(0, 5, 51), values)


# CHANNEL FROM MEASURED PARAMETERS

def measured(**changes):
    values = dict(
        gm1=25e-6, gm3=10e-6, pair=[[(5e-25, 0.0), (8e-22, 1.0)]] * 2, load=[[(1e-25, 0.0), (1e-22, 1.0)]] * 2,
        gain=100.0, noise_gain=102.0, cf={"inp": 1e-12, "inn": 1e-12}, response=(6.3e3, 1e6, 2e5), midband=101.0,
        f_low=20.0,
        nodes={"gate": {"pair": ([(4e-29, 0.0)], 1e-12)}}, second=[[(1e-24, 0.0)]], out_impedance=4e4,
        vref=[(1e-16, 0.0)])
    values.update(changes)
    return model.Measured(**values)


def test_node_current_is_referred_as_i_over_omega_cin():
    parts, _, _ = model.noise_figures(measured())
    cin = 100.0 * 1e-12
    expected = 4e-29 * (1 / 50 - 1 / 5e3) / (2 * np.pi * cin) ** 2
    assert (1e-6 * parts["gate"]) ** 2 == pytest.approx(expected, rel=1e-9)


def test_ota_noise_is_referred_by_noise_gain_over_gain():
    parts, _, _ = model.noise_figures(measured())
    expected = 2 * 5e-25 / 25e-6**2 * (102.0 / 100.0) ** 2 * (5e3 - 50)
    assert (1e-6 * parts["pair_thermal"]) ** 2 == pytest.approx(expected, rel=1e-9)
    doubled, _, _ = model.noise_figures(measured(gm1=50e-6))
    assert doubled["pair_thermal"] == pytest.approx(parts["pair_thermal"] / 2, rel=1e-9)


def test_total_is_the_root_sum_of_parts():
    parts, total, output = model.noise_figures(measured())
    assert total == pytest.approx(np.sqrt(sum(value**2 for value in parts.values())), rel=1e-12)
    assert output < (100.0 * 1e-6 * total) ** 2


# SPIKE SNR

def test_spike_snr_of_a_known_energy_over_a_known_white_density():
    step, width, depth = 1e-6, 0.24e-3, 60e-6
    time = np.arange(0, 0.05, step)
    spike = -depth * np.exp(-(((time - 0.025) / width) ** 2))
    energy = depth**2 * width * np.sqrt(np.pi / 2)
    half = round(1.5e-3 / step)
    mean_square = energy / (step * (2 * half + 1))
    density, bandwidth = 1e-14, 4950.0

    def flat(f):
        return np.ones_like(f)

    snr = model.spike_snr(step, spike, flat, density * bandwidth)
    assert snr == pytest.approx(mean_square / (density * bandwidth), rel=1e-4)
    assert model.spike_snr(step, spike, lambda f: 2 * flat(f), density * bandwidth) == pytest.approx(4 * snr, rel=1e-9)


def test_spike_snr_rejects_bad_input():
    with pytest.raises(model.ModelError):
        model.spike_snr(1e-6, np.zeros(100), lambda f: np.ones_like(f), 1e-10)
    with pytest.raises(model.ModelError):
        model.spike_snr(1e-6, np.ones(10000), lambda f: np.ones_like(f), -1.0)
    with pytest.raises(model.ModelError):
        model.spike_snr(1e-6, np.full(10000, np.nan), lambda f: np.ones_like(f), 1.0)


def test_synthetic_spike_has_its_trough_and_positive_phase():
    time = np.arange(0, 0.01, 1e-6)
    spike = model.synthetic_spike(time, 0.005)
    # the positive phase's tail lifts the trough by 0.9 uV
    assert spike.min() == pytest.approx(-59.1e-6, rel=0.005)
    assert time[np.argmin(spike)] == pytest.approx(0.005, abs=1e-5)
    assert spike.max() == pytest.approx(15e-6, rel=0.15)
    assert time[np.argmax(spike)] > 0.005


# CUBIC FIT

def cubic_tones(amplitudes, a1=100.0, a2=150.0, a3=-1e5):
    time = np.arange(0, 0.03, 1e-6)
    tones = []
    for amplitude in amplitudes:
        x = amplitude * np.sin(2 * np.pi * 1e3 * time)
        tones.append(measure.tone(time, a1 * x + a2 * x**2 + a3 * x**3, 1e3, 0.02))
    return tones


@pytest.mark.parametrize("order", [1, -1])
def test_cubic_fit_recovers_a_known_third_order_coefficient(order):
    amplitudes = [1e-3, 2e-3, 3e-3, 4e-3, 5e-3][::order]
    cubic = model.fit_cubic(amplitudes, cubic_tones(amplitudes))
    assert cubic.a3 == pytest.approx(-1e5, rel=1e-3)
    assert cubic.a2 == pytest.approx(150.0, rel=1e-3)
    assert cubic.a1 == pytest.approx(100.0, rel=1e-4)


def test_cubic_fit_keeps_an_expanding_sign():
    amplitudes = [1e-3, 2e-3, 3e-3]
    cubic = model.fit_cubic(amplitudes, cubic_tones(amplitudes, a2=0.0, a3=2e5))
    assert cubic.a3 == pytest.approx(2e5, rel=1e-3)


def test_input_at_thd_of_an_odd_cubic():
    cubic = model.Cubic(100.0, 0.0, -1e5)
    amplitude = model.input_at_thd(cubic, 0.01)
    # |a3| A^2 / 4 = 0.01 (a1 - 0.75 |a3| A^2)
    expected = np.sqrt(0.01 * 100.0 / (1e5 / 4 + 0.0075 * 1e5))
    assert amplitude == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("amplitudes, count", [([1e-3, 2e-3], 2), ([1e-3, 1e-3, 2e-3], 3), ([-1e-3, 2e-3, 3e-3], 3)])
def test_cubic_fit_rejects_a_garbled_sweep(amplitudes, count):
    tones = cubic_tones([1e-3, 2e-3, 3e-3])[:count]
    with pytest.raises(model.ModelError):
        model.fit_cubic(amplitudes, tones)


def test_cubic_fit_rejects_a_tone_without_harmonics():
    with pytest.raises(model.ModelError):
        model.fit_cubic([1e-3, 2e-3, 3e-3], cubic_tones([1e-3, 2e-3, 3e-3], a2=0.0, a3=0.0))
