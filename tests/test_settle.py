import numpy as np
import pytest

from krespike import settle, spice
from krespike.rawfile import read_raw

from test_post import CLEAN_LOG, GOOD_POINT, point_lines, write_raw

VREF = 0.6
BUDGET = 0.13                   # offset budget at 1.2 V, the supply of CLEAN_LOG

# Artefact record: a 100 mV site step from 30 to 31 ms, settle for 320 us once the site is back
STEP_START = 30e-3
STEP_END = 31e-3
EDGE = 1e-6
RECOVERY_STOP = 1.041


def run_settle(bench, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = settle.main([bench])
    out, err = capsys.readouterr()
    return code, spice.figures(out), out, err


def fine_time(stop, marks):
    """A coarse grid with 1 us steps for 2 ms after each mark, as a transient takes them."""
    coarse = np.linspace(0, stop, 20001)
    fine = [mark + np.arange(0, 2e-3, 1e-6) for mark in marks]
    return np.unique(np.concatenate([coarse, *fine, marks]))


def step_record(folder, name, output, with_settle=True, settle_delay=EDGE, settle_hold=320e-6):
    """Raw file of one artefact run with out - vref given as a function of the time after the step's end."""
    time = fine_time(RECOVERY_STOP, [STEP_START, STEP_END, STEP_END + EDGE])
    site = np.interp(time, [0, STEP_START, STEP_START + EDGE, STEP_END, STEP_END + EDGE, RECOVERY_STOP],
                     [0, 0, 0.1, 0.1, 0, 0])
    rise = STEP_END + settle_delay
    level = 1.2 if with_settle else 0.0
    drive = np.interp(time, [0, rise, rise + 2e-9, rise + settle_hold, rise + settle_hold + 2e-9, RECOVERY_STOP],
                      [0, 0, level, level, 0, 0])
    end = STEP_END + EDGE / 2
    out = np.where(time < STEP_START, 0.0, np.where(time < end, 0.6, output(np.maximum(time - end, 0.0))))
    write_raw(folder / name, "Transient Analysis",
              [("time", "time", time), ("v(out)", "voltage", VREF + out), ("v(vref)", "voltage", np.full_like(time, VREF)),
               ("v(site)", "voltage", site), ("v(settle)", "voltage", drive)])


def exponential(start, tau, level=0.0):
    return lambda after: level + (start - level) * np.exp(-after / tau)


def make_recovery(folder, tau_settle=40e-6, tau_plain=20e-3, start=-0.57, log=CLEAN_LOG):
    step_record(folder, "settle_recovery.raw", exponential(start, tau_settle))
    step_record(folder, "settle_recovery_plain.raw", exponential(start, tau_plain), with_settle=False)
    (folder / "run.log").write_text(log)


def crossing(start, tau, bound):
    """Time for start exp(-t / tau) to fall to bound."""
    return tau * np.log(abs(start) / bound)


# ARTEFACT RECOVERY

@pytest.mark.parametrize("tau_settle, tau_plain", [(40e-6, 20e-3), (80e-6, 40e-3), (150e-6, 5e-3)])
def test_recovery_of_known_exponentials(tmp_path, monkeypatch, capsys, tau_settle, tau_plain):
    make_recovery(tmp_path, tau_settle, tau_plain)
    code, found, out, err = run_settle("settle_recovery", tmp_path, monkeypatch, capsys)
    assert code == 0, err
    # Each figure is held to 1 %, so that a factor of two in time is far outside it
    assert found["settle_recovery_ms"] == pytest.approx(1e3 * crossing(0.57, tau_settle, BUDGET), rel=1e-2)
    assert found["settle_recovery_plain_ms"] == pytest.approx(1e3 * crossing(0.57, tau_plain, BUDGET), rel=1e-2)
    assert found["recovery_10mv_settle_ms"] == pytest.approx(1e3 * crossing(0.57, tau_settle, 0.01), rel=1e-2)
    assert found["recovery_10mv_plain_ms"] == pytest.approx(1e3 * crossing(0.57, tau_plain, 0.01), rel=1e-2)
    assert found["offset_budget_mv"] == pytest.approx(130)


def test_a_recovery_twice_as_slow_reads_twice_as_long(tmp_path, monkeypatch, capsys):
    times = []
    for tau in (60e-6, 120e-6):
        folder = tmp_path / f"tau_{tau:g}"
        folder.mkdir()
        make_recovery(folder, tau_settle=tau)
        code, found, out, err = run_settle("settle_recovery", folder, monkeypatch, capsys)
        assert code == 0, err
        times.append(found["settle_recovery_ms"])
    assert times[1] / times[0] == pytest.approx(2, rel=1e-2)


def test_recovery_counts_from_the_last_entry_into_the_budget(tmp_path, monkeypatch, capsys):
    # Inside after 0.2 ms, out again from 0.5 to 0.7 ms at 0.2 V, then back for good
    def output(after):
        values = exponential(-0.57, 40e-6)(after)
        return np.where((after > 0.5e-3) & (after < 0.7e-3), 0.2, values)

    step_record(tmp_path, "settle_recovery.raw", output)
    step_record(tmp_path, "settle_recovery_plain.raw", exponential(-0.57, 20e-3), with_settle=False)
    (tmp_path / "run.log").write_text(CLEAN_LOG)
    code, found, out, err = run_settle("settle_recovery", tmp_path, monkeypatch, capsys)
    assert code == 0, err
    assert found["settle_recovery_ms"] == pytest.approx(0.7, abs=2e-3)


def test_recovery_is_read_against_the_level_one_second_later(tmp_path, monkeypatch, capsys):
    # out settles on 40 mV, inside the budget, so the 10 mV figure is taken around 40 mV, not vref
    step_record(tmp_path, "settle_recovery.raw", exponential(-0.57, 100e-6, level=0.04))
    step_record(tmp_path, "settle_recovery_plain.raw", exponential(-0.57, 20e-3, level=0.04), with_settle=False)
    (tmp_path / "run.log").write_text(CLEAN_LOG)
    code, found, out, err = run_settle("settle_recovery", tmp_path, monkeypatch, capsys)
    assert code == 0, err
    assert found["recovery_level_mv"] == pytest.approx(40, abs=1e-3)
    assert found["recovery_10mv_settle_ms"] == pytest.approx(1e3 * crossing(0.61, 100e-6, 0.01), rel=1e-2)
    assert found["settle_recovery_ms"] == pytest.approx(1e3 * 100e-6 * np.log(0.61 / 0.17), rel=1e-2)


def test_a_step_below_zero_ends_where_it_returns(tmp_path, monkeypatch, capsys):
    make_recovery(tmp_path)
    raw = tmp_path / "settle_recovery.raw"
    plot = read_raw(raw)[0]
    columns = [(name, "time" if name == "time" else "voltage", np.real(plot.vectors[name])) for name in plot.variables]
    columns = [(name, kind, -values if name == "v(site)" else values) for name, kind, values in columns]
    write_raw(raw, "Transient Analysis", columns)
    code, found, out, err = run_settle("settle_recovery", tmp_path, monkeypatch, capsys)
    assert code == 0, err
    assert found["settle_recovery_ms"] == pytest.approx(1e3 * crossing(0.57, 40e-6, BUDGET), rel=1e-2)


def test_a_record_that_never_enters_the_budget_fails(tmp_path, monkeypatch, capsys):
    make_recovery(tmp_path)
    step_record(tmp_path, "settle_recovery.raw", exponential(-0.57, 40e-6, level=-0.2))
    code, found, out, err = run_settle("settle_recovery", tmp_path, monkeypatch, capsys)
    assert code != 0 and out == ""
    assert "settle_recovery.raw" in err and "outside its offset budget" in err


def test_a_step_without_effect_fails(tmp_path, monkeypatch, capsys):
    make_recovery(tmp_path)
    step_record(tmp_path, "settle_recovery.raw", lambda after: np.zeros_like(after))
    code, found, out, err = run_settle("settle_recovery", tmp_path, monkeypatch, capsys)
    assert code != 0 and out == ""
    assert "never leaves its offset budget" in err


@pytest.mark.parametrize("delay, hold, message", [(100e-6, 320e-6, "not within 20 us of"),
                                                  (EDGE, 160e-6, "is high for 160 us")])
def test_a_settle_pulse_out_of_place_fails(tmp_path, monkeypatch, capsys, delay, hold, message):
    make_recovery(tmp_path)
    step_record(tmp_path, "settle_recovery.raw", exponential(-0.57, 40e-6), settle_delay=delay, settle_hold=hold)
    code, found, out, err = run_settle("settle_recovery", tmp_path, monkeypatch, capsys)
    assert code != 0 and out == ""
    assert message in err and "settle_recovery.raw" in err


def test_settle_in_the_plain_run_fails(tmp_path, monkeypatch, capsys):
    make_recovery(tmp_path)
    step_record(tmp_path, "settle_recovery_plain.raw", exponential(-0.57, 20e-3))
    code, found, out, err = run_settle("settle_recovery", tmp_path, monkeypatch, capsys)
    assert code != 0 and out == ""
    assert "settle_recovery_plain.raw" in err and "holds it low" in err


# DAMAGED INPUTS

@pytest.mark.parametrize("name", ["settle_recovery.raw", "settle_recovery_plain.raw", "run.log"])
@pytest.mark.parametrize("damage", ["missing", "empty", "garbled"])
def test_a_damaged_input_stops_naming_the_file(tmp_path, monkeypatch, capsys, name, damage):
    make_recovery(tmp_path)
    path = tmp_path / name
    if damage == "missing":
        path.unlink()
    elif damage == "empty":
        path.write_bytes(b"")
    elif name == "run.log":
        path.write_text(CLEAN_LOG.replace("op_out_mv = -2.0", "op_out_mv = -2.0mV"))
    else:
        path.write_bytes(path.read_bytes()[:-5000])
    code, found, out, err = run_settle("settle_recovery", tmp_path, monkeypatch, capsys)
    assert code != 0 and out == ""
    assert name in err


def test_a_raw_file_without_the_site_fails(tmp_path, monkeypatch, capsys):
    make_recovery(tmp_path)
    time = np.linspace(0, RECOVERY_STOP, 1001)
    write_raw(tmp_path / "settle_recovery.raw", "Transient Analysis",
              [("time", "time", time), ("v(out)", "voltage", np.full_like(time, VREF)),
               ("v(vref)", "voltage", np.full_like(time, VREF)), ("v(settle)", "voltage", np.zeros_like(time))])
    code, found, out, err = run_settle("settle_recovery", tmp_path, monkeypatch, capsys)
    assert code != 0 and out == ""
    assert "settle_recovery.raw" in err and "v(site)" in err


def test_a_bad_operating_point_stops_before_reading(tmp_path, monkeypatch, capsys):
    point = dict(GOOD_POINT, op_out_mv=180.0)
    log = "Circuit: bench\n" + point_lines(point)
    make_recovery(tmp_path, log=log)
    code, found, out, err = run_settle("settle_recovery", tmp_path, monkeypatch, capsys)
    assert code != 0 and out == ""
    assert "run.log" in err and "operating point" in err


def test_a_transient_fallback_stops(tmp_path, monkeypatch, capsys):
    make_recovery(tmp_path, log=CLEAN_LOG + "Note: Transient op started\n")
    code, found, out, err = run_settle("settle_recovery", tmp_path, monkeypatch, capsys)
    assert code != 0 and out == ""
    assert "run.log" in err and "transient" in err


def test_an_unknown_bench_fails(tmp_path, monkeypatch, capsys):
    make_recovery(tmp_path)
    code, found, out, err = run_settle("settle", tmp_path, monkeypatch, capsys)
    assert code != 0 and out == ""
    assert "unknown bench" in err


# GAIN CHANGE WITH SETTLE_INN

GAIN_EDGES = (30e-3, 1.14)
GAIN_STOP = 2.25


def gain_record(folder, name, offset, tau_34db, tau_40db, with_settle=True, glitch=0.0):
    """Out starts at offset, jumps to half of it entering 34 dB and to twice it entering 40 dB, and
    each jump decays back to the offset."""
    time = fine_time(GAIN_STOP, list(GAIN_EDGES))
    to_34db, to_40db = GAIN_EDGES
    gain_low = np.interp(time, [0, to_34db, to_34db + 2e-9, to_40db, to_40db + 2e-9, GAIN_STOP],
                         [0, 0, 1.2, 1.2, 0, 0])
    marks, levels = [0], [0.0]
    for edge in GAIN_EDGES:
        marks += [edge, edge + 2e-9, edge + 320e-6, edge + 320e-6 + 2e-9]
        levels += [0.0, 1.2, 1.2, 0.0] if with_settle else [0.0] * 4
    drive = np.interp(time, marks + [GAIN_STOP], levels + [0.0])
    out = np.full_like(time, offset)
    low = (time > to_34db) & (time <= to_40db)
    out[low] -= 0.5 * offset * np.exp(-(time[low] - to_34db) / tau_34db)
    high = time > to_40db
    out[high] += offset * np.exp(-(time[high] - to_40db) / tau_40db)
    for edge in GAIN_EDGES:
        after = time > edge
        out[after] += glitch * np.exp(-(time[after] - edge) / 10e-6)
    write_raw(folder / name, "Transient Analysis",
              [("time", "time", time), ("v(out)", "voltage", VREF + out), ("v(vref)", "voltage", np.full_like(time, VREF)),
               ("v(xbench.gain_low)", "voltage", gain_low), ("v(settle_inn)", "voltage", drive)])


def make_gain_change(folder, offset=0.115, taus=(100e-6, 60e-6), plain_taus=(24e-3, 12e-3), glitch=0.0):
    gain_record(folder, "gain_change_settle.raw", offset, *taus, glitch=glitch)
    gain_record(folder, "gain_change_settle_plain.raw", offset, *plain_taus, with_settle=False)
    (folder / "run.log").write_text(CLEAN_LOG)


def test_gain_change_of_known_exponentials(tmp_path, monkeypatch, capsys):
    make_gain_change(tmp_path)
    code, found, out, err = run_settle("gain_change_settle", tmp_path, monkeypatch, capsys)
    assert code == 0, err
    # Entering 34 dB out halves to 57.5 mV, inside the budget, so only the edge to 40 dB leaves it, for
    # 115 mV above the offset that decays to the budget's 15 mV above it
    assert found["to_34db_settle_ms"] == 0
    to_40db = 1e3 * crossing(0.115, 60e-6, 0.015)
    assert found["to_40db_settle_ms"] == pytest.approx(to_40db, rel=1e-2)
    assert found["gain_change_settle_ms"] == pytest.approx(to_40db, rel=1e-2)
    assert found["to_40db_plain_ms"] == pytest.approx(1e3 * crossing(0.115, 12e-3, 0.015), rel=1e-2)
    assert found["to_34db_recovery_10mv_settle_ms"] == pytest.approx(1e3 * crossing(0.0575, 100e-6, 0.01), rel=1e-2)
    assert found["to_40db_recovery_10mv_plain_ms"] == pytest.approx(1e3 * crossing(0.115, 12e-3, 0.01), rel=1e-2)
    assert found["to_34db_offset_before_mv"] == pytest.approx(115, abs=1e-3)


def test_gain_change_below_vref_reads_as_above(tmp_path, monkeypatch, capsys):
    make_gain_change(tmp_path, offset=-0.115)
    code, found, out, err = run_settle("gain_change_settle", tmp_path, monkeypatch, capsys)
    assert code == 0, err
    assert found["to_40db_settle_ms"] == pytest.approx(1e3 * crossing(0.115, 60e-6, 0.015), rel=1e-2)
    assert found["to_34db_offset_before_mv"] == pytest.approx(-115, abs=1e-3)


def test_gain_change_takes_the_worse_edge(tmp_path, monkeypatch, capsys):
    # A 0.2 V glitch at each edge puts both outside the budget, and the slower recovery is at 34 dB
    make_gain_change(tmp_path, taus=(300e-6, 60e-6), glitch=0.2)
    code, found, out, err = run_settle("gain_change_settle", tmp_path, monkeypatch, capsys)
    assert code == 0, err
    assert found["to_34db_settle_ms"] > 0 and found["to_40db_settle_ms"] > 0
    assert found["gain_change_settle_ms"] == pytest.approx(max(found["to_34db_settle_ms"], found["to_40db_settle_ms"]))


def test_gain_change_far_from_the_budget_fails(tmp_path, monkeypatch, capsys):
    # 100 mV is 77 % of the 130 mV budget
    make_gain_change(tmp_path, offset=0.1)
    code, found, out, err = run_settle("gain_change_settle", tmp_path, monkeypatch, capsys)
    assert code != 0 and out == ""
    assert "under 80 % of its offset budget" in err and "gain_change_settle.raw" in err


def test_gain_change_that_stays_out_of_the_budget_fails(tmp_path, monkeypatch, capsys):
    make_gain_change(tmp_path, taus=(100e-6, 2.0))
    code, found, out, err = run_settle("gain_change_settle", tmp_path, monkeypatch, capsys)
    assert code != 0 and out == ""
    assert "outside its offset budget" in err


def test_gain_change_with_a_damaged_plain_record_fails(tmp_path, monkeypatch, capsys):
    make_gain_change(tmp_path)
    path = tmp_path / "gain_change_settle_plain.raw"
    path.write_bytes(path.read_bytes()[:100])
    code, found, out, err = run_settle("gain_change_settle", tmp_path, monkeypatch, capsys)
    assert code != 0 and out == ""
    assert "gain_change_settle_plain.raw" in err
