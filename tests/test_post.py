import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from krespike import post, spice

ROOT = Path(__file__).resolve().parent.parent
CLEAN_LOG = "Circuit: bench\n\nNo. of Data Rows : 1000\nNote: Simulation executed from .control section\n"
F0 = 1e3


def write_raw(path, plotname, columns):
    """Binary real raw file of one plot from (name, type, values) columns, as ngspice writes it."""
    table = np.column_stack([np.asarray(values, dtype=float) for _, _, values in columns])
    lines = ["Title: synthetic bench", f"Plotname: {plotname}", "Flags: real",
             f"No. Variables: {len(columns)}", f"No. Points: {len(table)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind, _) in enumerate(columns)]
    lines.append("Binary:")
    path.write_bytes(("\n".join(lines) + "\n").encode() + table.astype("<f8").tobytes())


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
