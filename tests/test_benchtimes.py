import os

import pytest

from krespike import benchtimes


def run_folder(root, bench, run, start, stop):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    for name, moment in (("run.sp", start), ("run.log", (start + stop) / 2), ("post.log", stop)):
        path = folder / name
        path.write_text("x")
        os.utime(path, (moment, moment))
    return folder


def test_each_bench_sums_its_runs(tmp_path):
    run_folder(tmp_path, "array", "tt", 1000.0, 1000.0 + 1440.0)
    run_folder(tmp_path, "array", "ss", 1000.0, 1000.0 + 1560.0)
    run_folder(tmp_path, "ac", "tt_sample_1", 0.0, 30.0)
    rows = benchtimes.bench_times(tmp_path)
    assert rows == [("ac", 1, pytest.approx(0.5), pytest.approx(0.5)),
                    ("array", 2, pytest.approx(50.0), pytest.approx(26.0))]
    text = benchtimes.table(rows)
    assert "all runs" in text and "50.5" in text
    assert "on two cores at least 25.2 minutes" in text


def test_missing_spec_folder_is_named(tmp_path, capsys):
    assert benchtimes.main([str(tmp_path)]) == 1
    assert f"{tmp_path / 'spec'}: missing" in capsys.readouterr().err


def test_empty_run_folder_is_named(tmp_path):
    (tmp_path / "spec" / "noise" / "tt").mkdir(parents=True)
    with pytest.raises(benchtimes.BenchTimesError, match="noise/tt: no files"):
        benchtimes.bench_times(tmp_path)


def test_bench_without_runs_is_named(tmp_path):
    (tmp_path / "spec" / "noise").mkdir(parents=True)
    with pytest.raises(benchtimes.BenchTimesError, match="noise: no run folders"):
        benchtimes.bench_times(tmp_path)
