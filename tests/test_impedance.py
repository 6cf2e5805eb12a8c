import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from krespike import impedance, spice
from tests.test_post import write_raw

ROOT = Path(__file__).resolve().parent.parent
CASE_LOG = ROOT / "tests" / "cases" / "impedance_run.log"
OMEGA = 2 * np.pi * 1e3
EDGE_S = 1.005e-3
FILES = ("run.log", "impedance_site.raw", "impedance_load.raw", "select.raw", "select_idle.raw")


def node_voltage(electrode, node_f, cz_f=0.5e-12, gain=100.0, drive=0.1):
    """out's phasor for an electrode behind the node capacitance, driven through Cz."""
    node = 1 / (1 / electrode + 1j * OMEGA * node_f)
    return gain * 1j * OMEGA * cz_f * drive * node


def write_tone(path, out, drive=0.1, frequency=1e3):
    vref = 1e-7 + 0j
    write_raw(path, "AC Analysis", [("frequency", "frequency", [frequency]), ("v(out)", "voltage", [out + vref]),
                                    ("v(vref)", "voltage", [vref]), ("v(drive)", "voltage", [drive])],
              complex_values=True)


def write_steps(folder, step_v=0.3e-3, offset_v=0.0, supply=1.2):
    """Both selection runs on their own time grids, drifting alike, with a decaying step after the edge."""
    rng = np.random.default_rng(3)
    for name, step in (("select_idle.raw", 0.0), ("select.raw", step_v)):
        time = np.concatenate([[0.0], np.sort(rng.uniform(0, 3.1e-3, 3000)), [EDGE_S, 3.1e-3]])
        time = np.unique(time)
        drift = 0.6 - 1e-3 + 100e-3 * time + (offset_v if step else 0.0)
        after = time > EDGE_S
        out = drift + np.where(after, step * np.exp(-(time - EDGE_S) / 0.5e-3), 0.0)
        select = np.zeros_like(time) if step == 0 else supply * np.clip((time - 1e-3) / 10e-9, 0, 1)
        write_raw(folder / name, "Transient Analysis",
                  [("time", "time", time), ("v(out)", "voltage", out), ("v(vref)", "voltage", np.full_like(time, 0.6)),
                   ("v(zsel)", "voltage", select)])


def make_run(folder, site_out, load_out):
    (folder / "run.log").write_text(CASE_LOG.read_text())
    write_tone(folder / "impedance_site.raw", site_out)
    write_tone(folder / "impedance_load.raw", load_out)
    write_steps(folder)


def case_site():
    """The case log's site: 100 kOhm, 100 MOhm with 1 nF, and 10 kOhm."""
    return 100e3 + 100e6 / (1 + 1j * OMEGA * 100e6 * 1e-9) + 10e3


def run_module(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "krespike.impedance"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


# NODE CORRECTION

def test_node_capacitance_is_the_hand_sum():
    # 2 pF lead, 2.8 pF plate, 0.5 pF Cz, and 140 pF in series with 3.1 pF
    assert impedance.node_capacitance() == pytest.approx(8.3328e-12, rel=1e-4)


def test_node_correction_against_a_hand_figure():
    # 6.0 mV at out is 6e-3 / (100 * 2 pi 1 kHz * 0.5 pF * 0.1 V) = 190.99 kOhm at the node. With
    # omega C = 52.357 nS: sqrt(1 / 190.99k^2 - (0.866 * 52.357n)^2) - 52.357n / 2 = 5.20961 uS.
    node = impedance.node_magnitude(6.0e-3)
    assert node == pytest.approx(190.986e3, rel=1e-5)
    assert impedance.electrode_magnitude(node) == pytest.approx(1 / 5.20961e-6, rel=1e-5)


def test_correction_is_exact_at_its_own_phase():
    for magnitude in (10e3, 193e3, 1e6, 5e6):
        for phase in (-90.0, -30.0, 0.0):
            electrode = magnitude * np.exp(1j * np.radians(phase))
            out = node_voltage(electrode, impedance.node_capacitance())
            read = impedance.electrode_magnitude(impedance.node_magnitude(abs(out)), phase)
            assert read == pytest.approx(magnitude, rel=1e-9)


def test_unknown_phase_errs_by_at_most_half_of_omega_c_z():
    capacitance = impedance.node_capacitance()
    for phase in (-90.0, -60.0, -30.0, 0.0):
        electrode = 1e6 * np.exp(1j * np.radians(phase))
        read = impedance.electrode_magnitude(impedance.node_magnitude(abs(node_voltage(electrode, capacitance))))
        assert abs(read / 1e6 - 1) <= 0.5 * OMEGA * capacitance * 1e6 * 1.05


def test_reading_beyond_the_node_itself_fails():
    with pytest.raises(impedance.PostError, match="not below the node"):
        impedance.electrode_magnitude(25e6, source="impedance_site.raw")


# FIGURES

def test_known_amplitude_reads_the_site(tmp_path):
    # Out carries exactly what the nominal Cz, gain and node would give for the case log's site, so the
    # reading misses only by the phase that the correction assumes (-55 degrees against -30).
    site = case_site()
    capacitance = impedance.node_capacitance()
    make_run(tmp_path, node_voltage(site, capacitance), node_voltage(200e3 + 0j, capacitance))
    result = run_module(tmp_path)
    assert result.returncode == 0, result.stderr
    found = spice.figures(result.stdout)
    assert found["impedance_site_kohm"] == pytest.approx(193.613, rel=1e-5)
    assert found["impedance_out_mv"] == pytest.approx(1e3 * abs(node_voltage(site, capacitance)), rel=1e-5)
    assert found["impedance_read_kohm"] == pytest.approx(192.987, rel=1e-5)
    assert found["impedance_error_pct"] == pytest.approx(0.323, abs=0.001)
    assert found["impedance_signed_error_pct"] == pytest.approx(-found["impedance_error_pct"])
    assert found["impedance_calibration_scale"] == pytest.approx(1.0, rel=1e-5)
    assert found["select_step_mv"] == pytest.approx(0.3, rel=1e-2)
    assert found["select_before_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_in_cz_or_gain_fails_the_row(tmp_path, factor):
    site = case_site()
    capacitance = impedance.node_capacitance()
    make_run(tmp_path, factor * node_voltage(site, capacitance), factor * node_voltage(200e3 + 0j, capacitance))
    found = spice.figures(run_module(tmp_path).stdout)
    assert found["impedance_error_pct"] > 40
    assert found["impedance_calibration_scale"] == pytest.approx(1 / factor, rel=1e-3)
    assert found["impedance_calibrated_error_pct"] < 1


def test_calibration_takes_out_a_mim_corner(tmp_path):
    site = case_site()
    capacitance = impedance.node_capacitance()
    make_run(tmp_path, node_voltage(site, capacitance, cz_f=0.55e-12),
             node_voltage(200e3 + 0j, capacitance, cz_f=0.55e-12))
    found = spice.figures(run_module(tmp_path).stdout)
    assert 9.5 < found["impedance_signed_error_pct"] < 10
    assert found["impedance_calibrated_error_pct"] < 0.5


def test_drive_other_than_nominal_fails(tmp_path):
    make_run(tmp_path, 6e-3, 6e-3)
    write_tone(tmp_path / "impedance_site.raw", 6e-3, drive=0.2)
    result = run_module(tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert str(tmp_path / "impedance_site.raw") in result.stderr


def test_load_other_than_known_fails(tmp_path):
    make_run(tmp_path, 6e-3, 6e-3)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("load_rseal_ohm = 189999", "load_rseal_ohm = 90000"))
    result = run_module(tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "known load" in result.stderr and str(log) in result.stderr


# BROKEN INPUTS

@pytest.mark.parametrize("name", FILES)
@pytest.mark.parametrize("damage", ["missing", "empty", "garbled"])
def test_broken_input_stops_naming_it(tmp_path, name, damage):
    make_run(tmp_path, 6e-3, 6e-3)
    path = tmp_path / name
    if damage == "missing":
        path.unlink()
    elif damage == "empty":
        path.write_bytes(b"")
    elif name == "run.log":
        path.write_text(path.read_text().replace("site_ce_f = 1E-09", "site_ce_f = 1E-O9"))
    else:
        path.write_bytes(path.read_bytes()[:-40])
    result = run_module(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert str(path) in result.stderr


def test_log_without_a_site_value_stops(tmp_path):
    make_run(tmp_path, 6e-3, 6e-3)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("site_rspread_ohm = 10000\n", ""))
    result = run_module(tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "site_rspread_ohm" in result.stderr and str(log) in result.stderr


def test_transient_fallback_stops(tmp_path):
    make_run(tmp_path, 6e-3, 6e-3)
    log = tmp_path / "run.log"
    log.write_text(log.read_text() + "Note: Transient op started\n")
    result = run_module(tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert str(log) in result.stderr and "transient" in result.stderr


def test_selection_that_never_rises_stops(tmp_path):
    make_run(tmp_path, 6e-3, 6e-3)
    (tmp_path / "select.raw").write_bytes((tmp_path / "select_idle.raw").read_bytes())
    result = run_module(tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert str(tmp_path / "select.raw") in result.stderr


def test_runs_that_part_before_the_edge_stop(tmp_path):
    make_run(tmp_path, 6e-3, 6e-3)
    write_steps(tmp_path, offset_v=50e-6)
    result = run_module(tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert str(tmp_path / "select.raw") in result.stderr and "before zsel rises" in result.stderr
