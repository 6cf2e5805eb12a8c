import re
from pathlib import Path

import numpy as np
import pytest

from krespike import array
from krespike.post import PostError

ROOT = Path(__file__).resolve().parent.parent
SPAN = 1.8e-3


# DECKS

def test_tones_match_the_deck():
    deck = (ROOT / "benches" / "array.sp").read_text()
    found = {int(site): float(value) for site, value in re.findall(r"tone(\d)_hz=(\S+)", deck)}
    assert found == {site: frequency for site, frequency in enumerate(array.TONE_HZ)}
    amplitudes = {int(site): value for site, value in re.findall(r"site(\d)_amplitude=(\S+)", deck)}
    assert amplitudes == {site: "1m" for site in range(array.SITES)}
    assert array.TONE_AMPLITUDE_V == 1e-3


def test_crosstalk_deck_drives_the_aggressor_alone():
    deck = (ROOT / "benches" / "array_crosstalk.sp").read_text()
    amplitudes = {int(site): value for site, value in re.findall(r"site(\d)_amplitude=(\S+)", deck)}
    assert amplitudes == {site: "1m" if site == array.AGGRESSOR else "0" for site in range(array.SITES)}
    tones = {int(site): float(value) for site, value in re.findall(r"tone(\d)_hz=(\S+)", deck)}
    assert tones[array.AGGRESSOR] == array.AGGRESSOR_HZ
    stop = float(re.search(r"^tran 10n (\S+)m ", deck, re.MULTILINE).group(1)) * 1e-3
    assert array.AGGRESSOR_HZ * (stop - array.START_S) >= array.LEAST_CYCLES


def test_floor_frequency_misses_the_aggressor_and_its_harmonics():
    span = 1.05e-3
    assert all(abs(array.FLOOR_HZ - h * array.AGGRESSOR_HZ) > 1 / span for h in (1, 2, 3))


def test_tones_lie_between_half_and_two_kilohertz_and_miss_each_other_harmonics():
    assert len(set(array.TONE_HZ)) == array.SITES
    assert all(500 <= frequency <= 2000 for frequency in array.TONE_HZ)
    for own in array.TONE_HZ:
        for other in array.TONE_HZ:
            if other != own:
                assert all(abs(h * own - other) > array.HARMONIC_GUARD_HZ for h in array.HARMONICS)


# FITS

def site_samples(site, start=0.45e-3, stop=1.8e-3):
    time = np.arange(start, stop, 1 / array.SAMPLE_RATE_HZ) + site * 5e-6 + 4.2e-6
    return time


def test_own_tone_and_a_small_aggressor_are_recovered():
    time = site_samples(0)
    own = 0.1 * np.sin(2 * np.pi * 1000 * time + 0.3)
    aggressor = 1e-4 * np.cos(2 * np.pi * 1100 * time - 1.0)
    harmonic = 2e-4 * np.sin(2 * np.pi * 2000 * time)
    values = -0.002 + 0.001 * (time - time.mean()) / SPAN + own + aggressor + harmonic
    level, drift, tones = array.fit(time, values, array.own_terms(0, 1100.0), SPAN)
    assert level == pytest.approx(-0.002, abs=1e-9)
    assert drift == pytest.approx(0.001, abs=1e-9)
    assert abs(tones[0]) == pytest.approx(0.1, rel=1e-9)
    assert abs(tones[-1]) == pytest.approx(1e-4, rel=1e-6)


def test_tone_model_follows_the_fitted_phase():
    time = site_samples(3)
    values = 0.05 * np.sin(2 * np.pi * 1300 * time + 0.7)
    _, _, tones = array.fit(time, values, [1300.0], SPAN)
    assert np.allclose(array.tone_model(time, 1300.0, tones[0]), values, atol=1e-12)


def test_too_few_samples_are_refused():
    time = site_samples(0)[:5]
    with pytest.raises(PostError, match="5 samples cannot fit"):
        array.fit(time, np.zeros_like(time), array.own_terms(0, 1100.0), SPAN)


# QUIET VICTIMS

def quiet_record(leaks_db, drift=2e-3, aggressor_amplitude=0.1, start=0.45e-3, stop=1.5e-3, floor_tone=0.0):
    """Held samples of eight sites: the aggressor's own tone, and each victim's leak with a level and a drift."""
    hold, sites, level = [], [], []
    for site in range(array.SITES):
        time = np.arange(start, stop, 1 / array.SAMPLE_RATE_HZ) + site * 5e-6 + 4.2e-6
        if site == array.AGGRESSOR:
            values = aggressor_amplitude * np.sin(2 * np.pi * array.AGGRESSOR_HZ * time + 0.4)
        else:
            leak = aggressor_amplitude * 10 ** (leaks_db[site] / 20)
            values = (0.003 + drift * (time - start) / (stop - start)
                      + leak * np.cos(2 * np.pi * array.AGGRESSOR_HZ * time - 1.1)
                      + floor_tone * np.sin(2 * np.pi * array.FLOOR_HZ * time))
        hold.append(time)
        sites.append(np.full(len(time), site))
        level.append(values)
    order = np.argsort(np.concatenate(hold))
    return (np.concatenate(hold)[order], np.concatenate(sites)[order], np.concatenate(level)[order],
            stop - start)


def test_quiet_victims_read_a_known_leak_under_a_drift():
    leaks = {site: -80.0 - site for site in range(array.SITES)}
    leaks[6] = -66.0
    hold, sites, level, span = quiet_record(leaks)
    figures = array.quiet_victims(hold, sites, level, span)
    assert figures["crosstalk_db"] == pytest.approx(-66.0, abs=0.05)
    assert figures["crosstalk0_db"] == pytest.approx(-80.0, abs=0.05)
    assert "crosstalk3_db" not in figures
    assert figures["aggressor_gain_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["fit_floor_db"] < -85


def test_quiet_victims_tell_a_leak_from_twice_its_size():
    leaks = {site: -75.0 for site in range(array.SITES)}
    hold, sites, level, span = quiet_record(leaks, drift=10e-3)
    figures = array.quiet_victims(hold, sites, level, span)
    assert abs(figures["crosstalk_db"] - (-75.0)) < 0.5
    assert abs(figures["crosstalk_db"] - (-75.0 + 20 * np.log10(2))) > 5


def test_fit_floor_reads_a_tone_at_the_floor_frequency():
    leaks = {site: -120.0 for site in range(array.SITES)}
    hold, sites, level, span = quiet_record(leaks, floor_tone=1e-5)
    figures = array.quiet_victims(hold, sites, level, span)
    assert figures["fit_floor_db"] == pytest.approx(-80.0, abs=0.1)


def test_record_under_two_cycles_is_refused():
    leaks = {site: -80.0 for site in range(array.SITES)}
    hold, sites, level, span = quiet_record(leaks, stop=1.3e-3)
    with pytest.raises(PostError, match="cycles of the aggressor's tone, under 2"):
        array.quiet_victims(hold, sites, level, span)


def test_settle_still_asserted_in_the_record_is_refused():
    time = np.linspace(0, 1e-3, 1001)
    gate = np.where(time < 0.5e-3, 1.2, 0.0)
    with pytest.raises(PostError, match="settle is still asserted at 0.45 ms"):
        array.settle_released(time, gate, 1.2, "array.raw")
    array.settle_released(time, np.where(time < 0.3e-3, 1.2, 0.0), 1.2, "array.raw")


# EDGES AND SITES

def test_crossings_interpolate_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 1.0, 0.0])
    assert np.allclose(array.crossings(time, values, 0.5, "rising"), [0.5])
    assert np.allclose(array.crossings(time, values, 0.5, "falling"), [2.5])


def square(time, start, stop, vdd=1.2):
    return np.where((time >= start) & (time < stop), vdd, 0.0)


def test_gate_gap_is_the_least_time_between_two_gates():
    time = np.linspace(0, 10e-6, 100001)
    first_on = square(time, 1e-6, 4e-6)
    second_on = square(time, 4.3e-6, 8e-6)
    drives = {"a": (first_on, 1.2 - first_on), "b": (second_on, 1.2 - second_on)}
    gap, closings = array.gate_gap(time, drives, 1.2, "array.raw")
    assert gap == pytest.approx(0.3e-6, abs=1e-9)
    assert closings["b"] == pytest.approx([4.3e-6], abs=1e-9)


def test_gate_gap_is_negative_when_two_gates_conduct_together():
    time = np.linspace(0, 10e-6, 100001)
    first_on = square(time, 1e-6, 4e-6)
    second_on = square(time, 3.9e-6, 8e-6)
    # the second gate's pmos drive alone already conducts
    drives = {"a": (first_on, 1.2 - first_on), "b": (np.zeros_like(time), 1.2 - second_on)}
    gap, _ = array.gate_gap(time, drives, 1.2, "array.raw")
    assert gap == pytest.approx(-0.1e-6, abs=1e-9)


def test_gate_that_never_closes_is_named():
    time = np.linspace(0, 1e-6, 11)
    drives = {"xarray.xmux.xgate3": (np.zeros_like(time), np.full_like(time, 1.2))}
    with pytest.raises(PostError, match="gate xarray.xmux.xgate3 never closed"):
        array.gate_gap(time, drives, 1.2, "array.raw")


def test_sites_count_from_the_framed_hold():
    frame = np.array([0, 0, 1.2, 0, 0, 0, 0, 0, 0, 0, 1.2, 0])
    sites = array.sample_sites(np.arange(12), frame, 1.2, "array.raw")
    assert list(sites) == [6, 7, 0, 1, 2, 3, 4, 5, 6, 7, 0, 1]


def test_frame_out_of_step_is_refused():
    frame = np.array([1.2, 0, 0, 1.2, 0, 0, 0, 0, 0])
    with pytest.raises(PostError, match="every eighth"):
        array.sample_sites(np.arange(9), frame, 1.2, "array.raw")


# OPERATING POINT

def good_point(**changes):
    point = {"op_vdd_v": 1.2, "op_replica_mv": -1.2, "op_vc_v": 0.47, "op_servo_tail_v": 0.93, "op_vline_mv": 2.7}
    for site in range(array.SITES):
        point.update({f"op_inp{site}_mv": -4.8, f"op_inn{site}_mv": -0.02, f"op_out{site}_mv": -1.2})
    point.update(changes)
    return point


def test_operating_point_inside_its_bounds_passes():
    array.check_operating_point(good_point(), "array.raw")


def test_operating_point_names_every_site_out_of_bounds():
    with pytest.raises(PostError, match="op_vline_mv = 40 mV.*op_out5_mv = 300 mV"):
        array.check_operating_point(good_point(op_out5_mv=300, op_vline_mv=40), "array.raw")


def test_servo_at_the_end_of_its_range_fails():
    with pytest.raises(PostError, match="vc = 0.9 V"):
        array.check_operating_point(good_point(op_vc_v=0.9), "array.raw")


class Plot:
    plotname = "synthetic"

    def __init__(self, values):
        self.variables = list(values)
        self.names = list(values)
        self.vectors = {name: np.array([value, 0.0]) for name, value in values.items()}


def test_operating_point_is_read_from_the_first_point():
    values = {"v(vdd)": 1.2, "v(vref)": 0.6, "v(xarray.xservo.gate)": 0.599, "v(xarray.vc)": 0.47,
              "v(xarray.xservo.xamp.tail)": 0.93, "v(xarray.vline)": 0.603}
    for site in range(array.SITES):
        values.update({f"v(xarray.inp{site})": 0.595, f"v(xarray.inn{site})": 0.595, f"v(xarray.out{site})": 0.61})
    point = array.operating_point(Plot(values), "array.raw")
    assert point["op_vline_mv"] == pytest.approx(3.0)
    assert point["op_out7_mv"] == pytest.approx(10.0)
    assert point["op_inp0_mv"] == pytest.approx(-5.0)


def test_missing_site_node_is_named():
    values = {"v(vdd)": 1.2, "v(vref)": 0.6, "v(xarray.xservo.gate)": 0.6, "v(xarray.vc)": 0.47,
              "v(xarray.xservo.xamp.tail)": 0.93, "v(xarray.vline)": 0.6}
    with pytest.raises(PostError, match="no vector 'v\\(xarray.inp0\\)'"):
        array.operating_point(Plot(values), "array.raw")


# COMMAND LINE

def test_missing_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert array.main(["array"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_missing_log_is_named(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert array.main(["array_noise"]) == 1
    assert f"{tmp_path / 'run.log'}: cannot be read" in capsys.readouterr().err


def test_transient_fallback_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("Note: Transient op started\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert array.main(["array"]) == 1
    assert "fell back to a transient" in capsys.readouterr().err


def test_unknown_bench_is_refused(capsys):
    assert array.main(["channel"]) == 2
