import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from krespike import post, spice

ROOT = Path(__file__).resolve().parent.parent
# A point inside every bound of post.check_operating_point, at the typical supply
GOOD_POINT = {
    "op_vdd_v": 1.2, "op_inp_mv": -3.4, "op_inn_mv": -0.02, "op_out_mv": -2.0, "op_replica_mv": -1.6,
    "op_vc_v": 0.53, "op_servo_tail_v": 0.93, "still_start_out_mv": 4e-7, "still_inp_uv": 6.5,
    "still_out_mv": 0.5, "still_replica_uv": 6.1, "still_vc_mv": 0.007,
}


def point_lines(point):
    return "".join(f"{name} = {value}\n" for name, value in point.items())


CLEAN_LOG = ("Circuit: bench\n\nNo. of Data Rows : 1000\n" + point_lines(GOOD_POINT)
             + "Note: Simulation executed from .control section\n")
F0 = 1e3


def write_raw(path, plotname, columns, complex_values=False):
    """Binary raw file of one plot from (name, type, values) columns, as ngspice writes it."""
    kind, dtype = ("complex", "<c16") if complex_values else ("real", "<f8")
    table = np.column_stack([np.asarray(values, dtype=kind if complex_values else float) for _, _, values in columns])
    lines = ["Title: synthetic bench", f"Plotname: {plotname}", f"Flags: {kind}",
             f"No. Variables: {len(columns)}", f"No. Points: {len(table)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind, _) in enumerate(columns)]
    lines.append("Binary:")
    path.write_bytes(("\n".join(lines) + "\n").encode() + table.astype(dtype).tobytes())


def run_post(bench, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = post.main([bench])
    out, err = capsys.readouterr()
    return code, spice.figures(out), out, err


def run_module(bench, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "krespike.post", bench], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def nonuniform_time(stop, seed=5):
    rng = np.random.default_rng(seed)
    time = np.concatenate([[0.0], np.cumsum(rng.uniform(1e-6, 5e-6, size=int(stop / 2e-6) + 10))])
    return time[time <= stop]


# THD

def make_thd(folder):
    time = nonuniform_time(40e-3)
    phase = 2 * np.pi * F0 * time
    vref = 0.6 + 2e-3 * np.sin(3 * phase)
    out = vref + 0.2 * (np.sin(phase) + 0.005 * np.sin(2 * phase + 0.3) + 0.01 * np.sin(3 * phase + 1.1))
    write_raw(folder / "thd.raw", "Transient Analysis",
              [("time", "time", time), ("v(out)", "voltage", out), ("v(vref)", "voltage", vref)])
    (folder / "run.log").write_text(CLEAN_LOG)


def test_thd_end_to_end(tmp_path):
    make_thd(tmp_path)
    result = run_module("thd", tmp_path)
    assert result.returncode == 0, result.stderr
    found = spice.figures(result.stdout)
    assert set(found) == {"thd_pct", "thd_fundamental_mv"}
    assert found["thd_pct"] == pytest.approx(np.sqrt(1.25), rel=1e-2)
    assert found["thd_fundamental_mv"] == pytest.approx(200, rel=1e-3)


def test_missing_raw_file_fails_naming_it(tmp_path):
    (tmp_path / "run.log").write_text(CLEAN_LOG)
    result = run_module("thd", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert str(tmp_path / "thd.raw") in result.stderr


def test_transient_fallback_fails_before_reading(tmp_path, monkeypatch, capsys):
    make_thd(tmp_path)
    (tmp_path / "run.log").write_text(CLEAN_LOG + "Note: Transient op started\n")
    code, found, out, err = run_post("thd", tmp_path, monkeypatch, capsys)
    assert code != 0 and out == ""
    assert "run.log" in err and "transient" in err


def test_missing_log_fails(tmp_path, monkeypatch, capsys):
    code, found, out, err = run_post("ac", tmp_path, monkeypatch, capsys)
    assert code != 0 and out == ""
    assert str(tmp_path / "run.log") in err


def test_log_only_bench_prints_nothing(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(CLEAN_LOG)
    code, found, out, err = run_post("follower_loop", tmp_path, monkeypatch, capsys)
    assert code == 0 and out == ""


def test_unknown_bench_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(CLEAN_LOG)
    code, found, out, err = run_post("nokit", tmp_path, monkeypatch, capsys)
    assert code != 0 and "unknown bench" in err


# NOISE

FREQUENCY = np.logspace(np.log10(50), np.log10(5e3), 41)
GAIN_SQUARED = 10 * FREQUENCY            # |H|^2, rising so that referring to the input matters
FLICKER = np.log(100)                    # integral of 1/f over 50 Hz to 5 kHz
WHITE = 4950.0
NMOS = "n.xm1.nsg13_lv_nmos"
RHIGH = "n.xr1.nr1"

# Input-referred parts as (label, coefficient, exponent), each a density coefficient * f^exponent in V^2/Hz
PARTS = {
    NMOS: [("flicker", 0.0, -1), ("flicker", 3e-12, -1), ("idid", 1e-15, 0), ("igig", 2e-16, 0), ("rbulk", 0.0, 0)],
    RHIGH: [("body 1/f noise", 5e-13, -1), ("body thermal noise", 4e-16, 0), ("end 1 parasitic shot noise", 1e-17, 0)],
}
KIND = {"flicker": "flicker", "idid": "thermal", "igig": "shot", "rbulk": "thermal", "body 1/f noise": "flicker",
        "body thermal noise": "thermal", "end 1 parasitic shot noise": "shot"}


def input_power(coefficient, exponent):
    return coefficient * (FLICKER if exponent == -1 else WHITE)


def output_power(coefficient, exponent):
    # The gain 10 f turns 1/f flat and flat into 10 f
    return 10 * coefficient * (WHITE if exponent == -1 else (5e3**2 - 50**2) / 2)


def make_noise(folder, drop_density=(), drop_total=(), output_scale=1.0):
    density_columns = [("frequency", "frequency", FREQUENCY)]
    total_columns = []
    input_total = 0.0
    output_sum = np.zeros_like(FREQUENCY)
    output_total = 0.0
    device_columns = []
    for device, parts in PARTS.items():
        device_density = sum(coefficient * FREQUENCY**exponent for _, coefficient, exponent in parts)
        device_output = sum(output_power(coefficient, exponent) for _, coefficient, exponent in parts)
        input_total += sum(input_power(coefficient, exponent) for _, coefficient, exponent in parts)
        output_sum += device_density * GAIN_SQUARED
        output_total += device_output
        columns = [(f"onoise_{device}", np.sqrt(device_density * GAIN_SQUARED))]
        columns += [(f"onoise_{device}_{label}", np.sqrt(coefficient * FREQUENCY**exponent * GAIN_SQUARED))
                    for label, coefficient, exponent in parts]
        device_columns += [column for column in columns if column[0] not in drop_density]
        totals = [(f"v(onoise_total_{device})", device_output)]
        totals += [(f"v(onoise_total_{device}_{label})", output_power(coefficient, exponent))
                   for label, coefficient, exponent in parts]
        total_columns += [(name, "voltage", [np.sqrt(value)]) for name, value in totals if name not in drop_total]

    onoise = np.sqrt(output_sum)
    density_columns.append(("inoise_spectrum", "voltage-density", onoise / np.sqrt(GAIN_SQUARED)))
    density_columns += [(name, "voltage-density", values) for name, values in device_columns]
    density_columns.append(("onoise_spectrum", "voltage-density", onoise))
    write_raw(folder / "noise1.raw", "Noise Spectral Density Curves", density_columns)

    total_columns = [("v(inoise_total)", "voltage", [np.sqrt(input_total)]),
                     ("v(onoise_total)", "voltage", [output_scale * np.sqrt(output_total)])] + total_columns
    write_raw(folder / "noise2.raw", "Integrated Noise", total_columns)
    (folder / "run.log").write_text(CLEAN_LOG)


def expected_noise():
    figures = {}
    total = 0.0
    for device, parts in PARTS.items():
        safe = device.replace(".", "_")
        power = sum(input_power(coefficient, exponent) for _, coefficient, exponent in parts)
        total += power
        figures[f"part_{safe}_uvrms"] = 1e6 * np.sqrt(power)
        for kind in ("thermal", "flicker", "shot", "other"):
            share = sum(input_power(coefficient, exponent) for label, coefficient, exponent in parts
                        if KIND[label] == kind)
            figures[f"part_{safe}_{kind}_uvrms"] = 1e6 * np.sqrt(share)
    figures["input_uvrms"] = figures["input_integrated_uvrms"] = figures["parts_sum_uvrms"] = 1e6 * np.sqrt(total)
    figures["parts_error_db"] = figures["sum_error_db"] = 0.0
    return figures


def assert_noise_figures(found):
    expected = expected_noise()
    assert set(found) == set(expected)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=1e-3, abs=1e-3), name


def test_noise_end_to_end(tmp_path):
    make_noise(tmp_path)
    result = run_module("noise", tmp_path)
    assert result.returncode == 0, result.stderr
    assert_noise_figures(spice.figures(result.stdout))
    assert len(result.stdout.splitlines()) == len(expected_noise())
    table = result.stderr.splitlines()
    assert table[2].startswith(NMOS) and table[3].startswith(RHIGH)


def test_noise_takes_flicker_from_the_total_when_its_parts_are_missing(tmp_path, monkeypatch, capsys):
    make_noise(tmp_path, drop_density=(f"onoise_{NMOS}_flicker",))
    code, found, out, err = run_post("noise", tmp_path, monkeypatch, capsys)
    assert code == 0, err
    assert_noise_figures(found)
    assert "flicker taken as the remainder" in err


def test_noise_fails_when_a_device_is_missing(tmp_path, monkeypatch, capsys):
    make_noise(tmp_path, drop_density=[f"onoise_{RHIGH}"] + [f"onoise_{RHIGH}_{label}" for label, _, _ in PARTS[RHIGH]],
               drop_total=[f"v(onoise_total_{RHIGH})"] + [f"v(onoise_total_{RHIGH}_{label})" for label, _, _ in PARTS[RHIGH]])
    code, found, out, err = run_post("noise", tmp_path, monkeypatch, capsys)
    assert code != 0 and out == ""
    assert "parts_error_db" in err and "noise1.raw" in err


def test_noise_fails_when_the_files_list_different_devices(tmp_path, monkeypatch, capsys):
    make_noise(tmp_path, drop_total=[f"v(onoise_total_{RHIGH})"] + [f"v(onoise_total_{RHIGH}_{label})" for label, _, _ in PARTS[RHIGH]])
    code, found, out, err = run_post("noise", tmp_path, monkeypatch, capsys)
    assert code != 0 and out == ""
    assert RHIGH in err and "noise2.raw" in err


def test_noise_fails_when_output_totals_disagree(tmp_path, monkeypatch, capsys):
    make_noise(tmp_path, output_scale=1.05)
    code, found, out, err = run_post("noise", tmp_path, monkeypatch, capsys)
    assert code != 0 and out == ""
    assert "sum_error_db" in err


def test_noise_fails_on_a_missing_total_file(tmp_path, monkeypatch, capsys):
    make_noise(tmp_path)
    (tmp_path / "noise2.raw").unlink()
    code, found, out, err = run_post("noise", tmp_path, monkeypatch, capsys)
    assert code != 0 and out == ""
    assert str(tmp_path / "noise2.raw") in err


# CHANNEL

SPIKE_TIME = 30e-3


def make_channel(folder, log=CLEAN_LOG + f"spike_time_s = {SPIKE_TIME:e}\n"):
    time = nonuniform_time(36e-3)
    tone = 1e-3 * np.sin(2 * np.pi * F0 * time + 0.2)
    spike = -60e-6 * np.exp(-(((time - SPIKE_TIME) / 0.2e-3) ** 2)) + 20e-6 * np.exp(-(((time - SPIKE_TIME - 1.0e-3) / 0.4e-3) ** 2))
    site = 5e-3 + tone + spike
    vref = np.full_like(time, 0.6)
    out = vref + 0.02 + 100 * tone + 95 * spike
    write_raw(folder / "channel.raw", "Transient Analysis",
              [("time", "time", time), ("v(site)", "voltage", site), ("v(out)", "voltage", out), ("v(vref)", "voltage", vref)])
    (folder / "run.log").write_text(log)


def test_channel_tone_and_spike(tmp_path, monkeypatch, capsys):
    make_channel(tmp_path)
    code, found, out, err = run_post("channel", tmp_path, monkeypatch, capsys)
    assert code == 0, err
    assert set(found) == {"tone_gain_db", "spike_gain", "spike_in_uv", "spike_out_mv"}
    assert found["tone_gain_db"] == pytest.approx(40, abs=1e-3)
    assert found["spike_gain"] == pytest.approx(95, rel=1e-3)
    assert found["spike_in_uv"] == pytest.approx(-60, rel=1e-2)
    assert found["spike_out_mv"] == pytest.approx(-5.7, rel=1e-2)


def test_channel_without_spike_time_fails(tmp_path, monkeypatch, capsys):
    make_channel(tmp_path, log=CLEAN_LOG)
    code, found, out, err = run_post("channel", tmp_path, monkeypatch, capsys)
    assert code != 0 and out == ""
    assert "spike_time_s" in err and "run.log" in err


# OPERATING POINT

@pytest.mark.parametrize("vdd, budget", [(1.0, 70), (1.08, 70), (1.14, 100), (1.2, 130), (1.26, 140), (1.32, 150), (1.4, 150)])
def test_offset_budget_follows_the_supply(vdd, budget):
    assert post.offset_budget_mv(vdd) == pytest.approx(budget)


def test_good_point_passes():
    post.check_operating_point(point_lines(GOOD_POINT), "run.log")


@pytest.mark.parametrize("name, value", [
    ("op_replica_mv", 10.5), ("op_replica_mv", -10.5), ("op_inp_mv", 31), ("op_inp_mv", -31),
    ("op_inn_mv", 1.2), ("op_inn_mv", -1.2), ("op_out_mv", 131), ("op_out_mv", -131),
    ("op_vc_v", 0.09), ("op_vc_v", 0.84), ("still_start_out_mv", -1.5), ("still_inp_uv", 600),
    ("still_inp_uv", -600), ("still_out_mv", 12), ("still_replica_uv", -700), ("still_vc_mv", 6),
])
def test_point_outside_a_bound_fails(name, value):
    point = dict(GOOD_POINT, **{name: value})
    with pytest.raises(post.PostError, match="run.log: operating point outside its bounds"):
        post.check_operating_point(point_lines(point), "run.log")


def test_offset_bound_is_taken_at_the_printed_supply():
    point = dict(GOOD_POINT, op_vdd_v=1.08, op_out_mv=-75)
    with pytest.raises(post.PostError, match="out - vref = -75 mV \\(bound 70\\)"):
        post.check_operating_point(point_lines(point), "run.log")
    post.check_operating_point(point_lines(dict(point, op_vdd_v=1.32)), "run.log")


def test_point_of_a_false_solution_fails():
    # a point that Newton accepted at ss, with the servo railed and the inputs 0.5 V low
    point = dict(GOOD_POINT, op_vdd_v=1.08, op_inp_mv=-492.9, op_out_mv=-305.9, op_replica_mv=-212.8,
                 op_vc_v=0.928, op_servo_tail_v=0.93)
    with pytest.raises(post.PostError) as caught:
        post.check_operating_point(point_lines(point), "run.log")
    for item in ("replica gate - vref", "inp - vref", "out - vref", "vc ="):
        assert item in str(caught.value)


def test_missing_point_line_fails():
    point = dict(GOOD_POINT)
    del point["still_vc_mv"]
    with pytest.raises(post.PostError, match="no line 'still_vc_mv = ...'"):
        post.check_operating_point(point_lines(point), "run.log")


def test_unparsed_point_line_fails():
    with pytest.raises(post.PostError, match="unparsable line"):
        post.check_operating_point(point_lines(GOOD_POINT) + "op_inp_mv = nan3\n", "run.log")


def test_bench_with_a_bad_point_prints_nothing(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(point_lines(dict(GOOD_POINT, op_inp_mv=-40)))
    code, found, out, err = run_post("cmrr", tmp_path, monkeypatch, capsys)
    assert code != 0 and out == ""
    assert "inp - vref = -40 mV" in err


# LOOP

LOOP_FREQUENCY = np.logspace(0, 8, 161)


def make_loop(folder, gain, current_ratio=1e9):
    """Injection records whose Middlebrook loop gain is gain, for a forward side of unit voltage."""
    through = -current_ratio / (1 + current_ratio)
    write_raw(folder / "loop_voltage.raw", "AC Analysis",
              [("frequency", "frequency", LOOP_FREQUENCY), ("v(xbench.xchannel.inn)", "voltage", -gain),
               ("v(xbench.xchannel.gate)", "voltage", np.ones_like(gain))], complex_values=True)
    write_raw(folder / "loop_current.raw", "AC Analysis",
              [("frequency", "frequency", LOOP_FREQUENCY),
               ("i(v.xbench.xchannel.vinject)", "current", np.full_like(gain, through))], complex_values=True)
    (folder / "run.log").write_text(CLEAN_LOG)


@pytest.mark.parametrize("second_pole, margin", [(1e5, 90 - np.degrees(np.arctan(0.1))), (1e4, 45.0)])
def test_loop_margin_of_a_two_pole_gain(tmp_path, monkeypatch, capsys, second_pole, margin):
    # integrator crossing at 10 kHz times a second pole; for the 10 kHz pole the crossing moves down
    frequency = LOOP_FREQUENCY
    gain = 1e4 / (1j * frequency) / (1 + 1j * frequency / second_pole)
    make_loop(tmp_path, gain)
    code, found, out, err = run_post("loop", tmp_path, monkeypatch, capsys)
    assert code == 0, err
    unity = found["unity_gain_hz"]
    expected = 180 - 90 - np.degrees(np.arctan(unity / second_pole))
    assert found["phase_margin_deg"] == pytest.approx(expected, abs=0.3)
    if second_pole == 1e5:
        assert found["phase_margin_deg"] == pytest.approx(margin, abs=0.3)
        assert unity == pytest.approx(1e4, rel=0.01)


def test_loop_takes_the_current_injection_into_account(tmp_path, monkeypatch, capsys):
    # with a finite current ratio the voltage ratio alone would read another loop gain
    gain = 1e4 / (1j * LOOP_FREQUENCY)
    current_ratio = 3.0
    voltage_ratio = (1 + 2 * gain + gain * current_ratio) / (current_ratio - gain)
    make_loop(tmp_path, voltage_ratio, current_ratio)
    code, found, out, err = run_post("loop", tmp_path, monkeypatch, capsys)
    assert code == 0, err
    assert found["unity_gain_hz"] == pytest.approx(1e4, rel=0.01)
    assert found["phase_margin_deg"] == pytest.approx(90, abs=0.3)


def test_loop_without_its_current_record_fails(tmp_path, monkeypatch, capsys):
    make_loop(tmp_path, 1e4 / (1j * LOOP_FREQUENCY))
    (tmp_path / "loop_current.raw").unlink()
    code, found, out, err = run_post("loop", tmp_path, monkeypatch, capsys)
    assert code != 0 and out == ""
    assert "loop_current.raw" in err


# START-UP

def make_startup(folder, settle, with_reset=0.05):
    time = np.linspace(0, 4, 4001)
    vref = np.full_like(time, 0.6)
    for name, seconds in (("startup.raw", settle), ("startup_reset.raw", with_reset)):
        out = vref - 0.3 * np.exp(-time / (seconds / np.log(30)))    # 300 mV falling to 10 mV at seconds
        write_raw(folder / name, "Transient Analysis",
                  [("time", "time", time), ("v(out)", "voltage", out), ("v(vref)", "voltage", vref)])
    (folder / "run.log").write_text(CLEAN_LOG)


@pytest.mark.parametrize("settle, with_reset", [(0.35, 0.05), (1.2, 0.6)])
def test_startup_settle_time(tmp_path, monkeypatch, capsys, settle, with_reset):
    make_startup(tmp_path, settle, with_reset)
    code, found, out, err = run_post("startup", tmp_path, monkeypatch, capsys)
    assert code == 0, err
    assert found["startup_settle_s"] == pytest.approx(settle, abs=2e-3)
    assert found["startup_settle_with_reset_s"] == pytest.approx(with_reset, abs=2e-3)


def test_startup_without_the_reset_run_fails(tmp_path, monkeypatch, capsys):
    make_startup(tmp_path, 0.35)
    (tmp_path / "startup_reset.raw").unlink()
    code, found, out, err = run_post("startup", tmp_path, monkeypatch, capsys)
    assert code != 0 and out == ""
    assert "startup_reset.raw" in err


def test_startup_without_the_output_fails(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 4, 401)
    write_raw(tmp_path / "startup.raw", "Transient Analysis",
              [("time", "time", time), ("v(vref)", "voltage", np.full_like(time, 0.6))])
    (tmp_path / "run.log").write_text(CLEAN_LOG)
    code, found, out, err = run_post("startup", tmp_path, monkeypatch, capsys)
    assert code != 0 and out == ""
    assert "startup.raw" in err and "v(out)" in err


# GAIN CHANGE

GAIN_EDGES = (30e-3, 430e-3)
GAIN_STOP = 730e-3
GAIN_F_LOW = {"40db": 15.0, "34db": 7.5}


def five_tau_ms(setting, f_low=GAIN_F_LOW):
    return 1e3 * 5 / (2 * np.pi * f_low[setting])


def gain_log(f_low=GAIN_F_LOW):
    return CLEAN_LOG + "".join(f"f_low_{setting}_hz = {value}\n" for setting, value in f_low.items())


def make_gain_change(folder, tau_to_34db, tau_to_40db, offset=-0.1, glitch=0.0, extra=None, log=None):
    """Offset halved at the edge to 34 dB and doubled at the edge back to 40 dB, each decaying to the offset."""
    to_34db, to_40db = GAIN_EDGES
    fine = np.concatenate([edge + np.arange(1, 200) * 1e-6 for edge in GAIN_EDGES])
    edges = [to_34db, to_34db + 2e-9, to_40db, to_40db + 2e-9]
    time = np.unique(np.concatenate([np.linspace(0, GAIN_STOP, 14601), fine, edges]))
    gain_low = np.interp(time, [0, *edges, GAIN_STOP], [0, 0, 1.2, 1.2, 0, 0])
    out = np.full_like(time, offset)
    low = (time > to_34db) & (time <= to_40db)
    out[low] -= 0.5 * offset * np.exp(-(time[low] - to_34db) / tau_to_34db)
    high = time > to_40db
    out[high] += offset * np.exp(-(time[high] - to_40db) / tau_to_40db)
    for edge in GAIN_EDGES:
        after = time > edge
        out[after] += glitch * np.exp(-(time[after] - edge) / 10e-6)
    if extra is not None:
        out += extra(time)
    vref = np.full_like(time, 0.6)
    write_raw(folder / "gain_change.raw", "Transient Analysis",
              [("time", "time", time), ("v(out)", "voltage", vref + out), ("v(vref)", "voltage", vref),
               ("v(xbench.gain_low)", "voltage", gain_low)])
    (folder / "run.log").write_text(gain_log() if log is None else log)


@pytest.mark.parametrize("tau_to_34db, tau_to_40db, worst", [(20e-3, 10e-3, "40db"), (40e-3, 5e-3, "34db"),
                                                             (80e-3, 5e-3, "34db")])
def test_gain_change_settling_of_known_exponentials(tmp_path, monkeypatch, capsys, tau_to_34db, tau_to_40db, worst):
    make_gain_change(tmp_path, tau_to_34db, tau_to_40db)
    code, found, out, err = run_post("gain_change", tmp_path, monkeypatch, capsys)
    assert code == 0, err
    # 50 mV at 34 dB and 100 mV at 40 dB, each back within 10 mV of its value at the end of the wait
    waits = {"34db": GAIN_EDGES[1] - GAIN_EDGES[0] - 1e-4, "40db": GAIN_STOP - GAIN_EDGES[1] - 1e-4}
    jumps = {"34db": (0.05, tau_to_34db), "40db": (0.1, tau_to_40db)}
    settle = {setting: -1e3 * tau * np.log(0.01 / jump + np.exp(-waits[setting] / tau))
              for setting, (jump, tau) in jumps.items()}
    ratio = {setting: settle[setting] / five_tau_ms(setting) for setting in settle}
    for setting in settle:
        assert found[f"to_{setting}_settle_ms"] == pytest.approx(settle[setting], rel=1e-3)
        assert found[f"to_{setting}_five_tau_ms"] == pytest.approx(five_tau_ms(setting), rel=1e-5)
    before_40db = -100 + 50 * np.exp(-waits["34db"] / tau_to_34db)
    assert found["to_34db_offset_before_mv"] == pytest.approx(-100, abs=1e-3)
    assert found["to_40db_offset_before_mv"] == pytest.approx(before_40db, abs=1e-3)
    assert found["to_34db_jump_mv"] == pytest.approx(50 * np.exp(-1e-3 / tau_to_34db), rel=1e-3)
    assert found["to_40db_jump_mv"] == pytest.approx(-100 - 100 * np.exp(-1e-3 / tau_to_40db) - before_40db, rel=1e-3)
    assert found["gain_change_settled"] == pytest.approx(ratio[worst], rel=1e-3)


def test_gain_change_settles_after_the_last_exit_of_a_glitch(tmp_path, monkeypatch, capsys):
    # jumps of +2.5 and -5 mV stay inside the band, so each settle time is that of the 150 mV glitch on top
    make_gain_change(tmp_path, 20e-3, 10e-3, offset=-5e-3, glitch=0.15)
    code, found, out, err = run_post("gain_change", tmp_path, monkeypatch, capsys)
    assert code == 0, err
    assert found["to_34db_settle_ms"] == pytest.approx(1e-2 * np.log(0.15 / 7.5e-3), abs=5e-4)
    assert found["to_40db_settle_ms"] == pytest.approx(1e-2 * np.log(0.15 / 15e-3), abs=5e-4)


@pytest.mark.parametrize("extra, message", [
    (lambda time: np.where(time > GAIN_EDGES[0], 0.05 * (time - GAIN_EDGES[0]), 0.0), "no level to settle to"),
    (lambda time: np.where(time > GAIN_EDGES[1], 0.02 * np.sin(2 * np.pi * 50 * time), 0.0), "no level to settle to"),
])
def test_gain_change_that_never_settles_fails(tmp_path, monkeypatch, capsys, extra, message):
    make_gain_change(tmp_path, 20e-3, 10e-3, extra=extra)
    code, found, out, err = run_post("gain_change", tmp_path, monkeypatch, capsys)
    assert code != 0 and out == ""
    assert message in err and "gain_change.raw" in err


def test_gain_change_without_a_jump_fails(tmp_path, monkeypatch, capsys):
    make_gain_change(tmp_path, 20e-3, 10e-3, offset=-5e-3)
    code, found, out, err = run_post("gain_change", tmp_path, monkeypatch, capsys)
    assert code != 0 and out == ""
    assert "never leaves 10 mV" in err


def test_gain_change_wait_shorter_than_ten_tau_fails(tmp_path, monkeypatch, capsys):
    make_gain_change(tmp_path, 20e-3, 10e-3, log=gain_log(dict(GAIN_F_LOW, **{"34db": 2.0})))
    code, found, out, err = run_post("gain_change", tmp_path, monkeypatch, capsys)
    assert code != 0 and out == ""
    assert "under 10 tau_L" in err


@pytest.mark.parametrize("log, message", [
    (CLEAN_LOG + "f_low_40db_hz = 15\n", "no line 'f_low_34db_hz = ...'"),
    (CLEAN_LOG + "f_low_40db_hz = 15\nf_low_34db_hz = 7.5Hz\n", "unparsable line"),
    (CLEAN_LOG + "f_low_40db_hz = 0\nf_low_34db_hz = 7.5\n", "is not positive"),
])
def test_gain_change_with_a_bad_corner_line_fails(tmp_path, monkeypatch, capsys, log, message):
    make_gain_change(tmp_path, 20e-3, 10e-3, log=log)
    code, found, out, err = run_post("gain_change", tmp_path, monkeypatch, capsys)
    assert code != 0 and out == ""
    assert message in err and "run.log" in err


def test_gain_change_with_one_edge_fails(tmp_path, monkeypatch, capsys):
    make_gain_change(tmp_path, 20e-3, 10e-3)
    raw = tmp_path / "gain_change.raw"
    time = np.linspace(0, GAIN_STOP, 7301)
    vref = np.full_like(time, 0.6)
    write_raw(raw, "Transient Analysis",
              [("time", "time", time), ("v(out)", "voltage", vref - 0.1), ("v(vref)", "voltage", vref),
               ("v(xbench.gain_low)", "voltage", np.where(time > GAIN_EDGES[0], 1.2, 0.0))])
    code, found, out, err = run_post("gain_change", tmp_path, monkeypatch, capsys)
    assert code != 0 and out == ""
    assert "once each way" in err and "rising at" in err


@pytest.mark.parametrize("damage", ["missing", "truncated", "no gain_low"])
def test_gain_change_with_a_bad_raw_file_fails(tmp_path, monkeypatch, capsys, damage):
    make_gain_change(tmp_path, 20e-3, 10e-3)
    raw = tmp_path / "gain_change.raw"
    if damage == "missing":
        raw.unlink()
    elif damage == "truncated":
        raw.write_bytes(raw.read_bytes()[:-1000])
    else:
        time = np.linspace(0, GAIN_STOP, 7301)
        write_raw(raw, "Transient Analysis", [("time", "time", time), ("v(out)", "voltage", np.full_like(time, 0.5)),
                                              ("v(vref)", "voltage", np.full_like(time, 0.6))])
    code, found, out, err = run_post("gain_change", tmp_path, monkeypatch, capsys)
    assert code != 0 and out == ""
    assert "gain_change.raw" in err
