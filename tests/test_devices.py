import math

import numpy as np
import pytest

from krespike import devices, spice
from krespike.devices import DeviceError, FitError, fit_flicker

FREQUENCY = np.logspace(-1, 8, 181)
WHITE = 1.2e-24
AMPLITUDE = 2e-21


def spectrum(alpha, amplitude=AMPLITUDE, white=WHITE):
    return white + amplitude / FREQUENCY**alpha


# SYNTHETIC SPECTRA
@pytest.mark.parametrize("alpha", [0.9, 1.1])
def test_fit_recovers_floor_amplitude_and_slope(alpha):
    s_white, amplitude, fitted = fit_flicker(FREQUENCY, spectrum(alpha))
    assert s_white == pytest.approx(WHITE, rel=0.02)
    assert amplitude == pytest.approx(AMPLITUDE, rel=0.02)
    assert fitted == pytest.approx(alpha, rel=0.02)


def test_fit_follows_amplitude():
    _, single, _ = fit_flicker(FREQUENCY, spectrum(1.0))
    _, double, _ = fit_flicker(FREQUENCY, spectrum(1.0, amplitude=2 * AMPLITUDE))
    assert double / single == pytest.approx(2, rel=0.02)


# The kit's drain noise rises again above a few MHz. That tail must stay out of the flicker band.
def test_fit_ignores_high_frequency_rise():
    rising = spectrum(1.0) * (1 + (FREQUENCY / 3e6) ** 2)
    s_white, amplitude, alpha = fit_flicker(FREQUENCY, rising)
    assert s_white == pytest.approx(WHITE, rel=0.02)
    assert amplitude == pytest.approx(AMPLITUDE, rel=0.02)
    assert alpha == pytest.approx(1.0, rel=0.02)


# GARBLED SPECTRA
def test_fit_rejects_nan():
    density = spectrum(1.0)
    density[40] = math.nan
    with pytest.raises(FitError, match="NaN"):
        fit_flicker(FREQUENCY, density)


def test_fit_rejects_negative_density():
    density = spectrum(1.0)
    density[100] = -density[100]
    with pytest.raises(FitError, match="negative"):
        fit_flicker(FREQUENCY, density)


def test_fit_rejects_too_few_points():
    with pytest.raises(FitError, match="points"):
        fit_flicker(FREQUENCY[::20], spectrum(1.0)[::20])


def test_fit_rejects_flat_spectrum():
    with pytest.raises(FitError, match="no flicker band"):
        fit_flicker(FREQUENCY, np.full_like(FREQUENCY, WHITE))


# GRID GEOMETRY
def test_grid_fingers():
    points = devices.grid_points()
    assert sum(point["kind"] == "pmos" for point in points) == 60
    assert sum(point["kind"] == "nmos" for point in points) == 36
    for point in points:
        finger = point["w"] / point["ng"]
        assert finger <= devices.FINGER_MAX * (1 + 1e-9)
        assert abs(finger / devices.WIDTH_STEP - round(finger / devices.WIDTH_STEP)) < 1e-6
    for point in points:
        if point["kind"] == "pmos":
            assert point["w"] * point["l"] == pytest.approx(point["area"], rel=1e-9)


# REAL DEVICE
def test_pair_device_at_typical(tmp_path):
    corner = spice.corner("tt")
    pair = devices.PAIR
    result = devices.characterize(
        "pmos", pair["w"], pair["l"], pair["ng"], pair["id"],
        corner["process"], corner["vdd"], corner["temp"], corner["passives"], folder=tmp_path,
    )
    assert result["gm"] > 0
    assert math.isfinite(result["vsg"]) and 0.1 < result["vsg"] < 0.7
    assert 1e-12 < abs(result["ig"]) < 10e-9
    assert result["id"] == pytest.approx(pair["id"], rel=1e-4)
    assert result["a_over_psp_sfl"] == pytest.approx(1, rel=0.02)


# TEMPLATES
def characterize_default(tmp_path):
    corner = spice.corner("tt")
    pair = devices.PAIR
    return devices.characterize(
        "pmos", pair["w"], pair["l"], pair["ng"], pair["id"],
        corner["process"], corner["vdd"], corner["temp"], corner["passives"], folder=tmp_path / "run",
    )


def test_missing_template_is_named(tmp_path, monkeypatch):
    template = tmp_path / "absent_pair.sp"
    monkeypatch.setitem(devices.TEMPLATES, "pmos", template)
    with pytest.raises(DeviceError, match="absent_pair.sp"):
        characterize_default(tmp_path)


@pytest.mark.parametrize(
    "text",
    [
        "",
        "this is not a deck\n",
        "pair\n.param w=1u l=1u ng=1 vg=0.6 vd=0.4\n.control\n.endc\n.end\n",
        "pair\n.param w=1u l=1u ng=1 id=2u vg=0.6 vd=0.4\nXM1 d g\n.control\nop\n.endc\n.end\n",
    ],
    ids=["empty", "prose", "no id", "broken netlist"],
)
def test_garbled_template_is_named(tmp_path, monkeypatch, text):
    template = tmp_path / "garbled_pair.sp"
    template.write_text(text)
    monkeypatch.setitem(devices.TEMPLATES, "pmos", template)
    with pytest.raises(DeviceError, match="garbled_pair.sp"):
        characterize_default(tmp_path)
