import numpy as np
import pytest
from scipy import integrate

from krespike import model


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
    # Gate and sink terms fall with Cin squared, apart from the electrode divider
    divider = ((1e-9 + 150e-12) / (1e-9 + 75e-12)) ** 2
    assert wide["gate_shot"] == pytest.approx(base["gate_shot"] / 4 * divider, rel=1e-9)
    assert wide["sink_shot"] == pytest.approx(base["sink_shot"] / 4 * divider, rel=1e-9)
    assert channel().noise_gain == pytest.approx((75 + 0.7 + 5) / 75)


def test_sink_shot_is_two_q_i_at_both_inputs():
    values = model.parts(channel(electrode_ce=1e12))
    expected = 2 * 2 * model.CHARGE * 80e-12 * model.current_integral(50, 5e3, 75e-12)
    assert values["sink_shot"] == pytest.approx(expected, rel=1e-6)


def test_load_flicker_follows_the_gm_ratio_squared():
    low = model.parts(channel())["load_flicker"]
    high = model.parts(channel(load=model.Device(gm=20e-6, white=1e-25, k=5e-25, alpha=1.0,
                                                 area=160e-12, cox=17.5e-3)))["load_flicker"]
    assert high == pytest.approx(4 * low, rel=1e-9)
