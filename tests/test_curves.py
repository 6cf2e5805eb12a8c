import math

import pytest

from krespike import bench, curves, spice
from krespike.rawfile import RawFileError


def test_farthest_from_zero_keeps_its_sign():
    assert curves.farthest_from_zero([3.3, -12.8, 9.6]) == -12.8
    assert curves.farthest_from_zero([0.5, 2.0]) == 2.0


def test_farthest_from_zero_needs_values():
    with pytest.raises(curves.CurvesError, match="ff output offsets: no values"):
        curves.farthest_from_zero([], "ff output offsets")
    with pytest.raises(curves.CurvesError, match="not all finite"):
        curves.farthest_from_zero([1.0, math.nan])


def test_missing_or_garbled_figure_names_its_log():
    found = {"gain_db": 39.92, "f_high_hz": math.nan}
    assert curves.read_figure(found, "gain_db", "run.log") == 39.92
    with pytest.raises(curves.CurvesError, match="run.log: no figure 'f_low_hz'"):
        curves.read_figure(found, "f_low_hz", "run.log")
    with pytest.raises(curves.CurvesError, match="run.log: figure 'f_high_hz' is not finite"):
        curves.read_figure(found, "f_high_hz", "run.log")


def test_missing_raw_file_is_named(tmp_path):
    with pytest.raises(RawFileError, match="ac.raw"):
        curves.response(tmp_path)


def test_every_run_has_its_own_folder():
    runs = curves.plan()
    folders = [run.folder() for run in runs]
    assert len(set(folders)) == len(folders)
    assert len([run for run in runs if run.bench == "cmrr"]) == len(curves.CMRR_SEEDS)


def test_corner_temperature_and_unit_scale_share_the_nominal_run():
    own = spice.corner("ff")["temp"]
    assert curves.nominal("ac", "ff", temp=own) == curves.nominal("ac", "ff", iref_scale=1.0)


def test_seed_names_the_mismatch_folder():
    corner = spice.corner("tt")
    assert bench.run_label(corner) == "tt_1.2v_37c"
    assert bench.run_label(corner, mismatch=True, seed=3) == "tt_1.2v_37c_seed3"
    assert bench.run_label(corner, mismatch=True, seed=3) != bench.run_label(corner, mismatch=True, seed=13)


def test_span_holds_every_value():
    assert curves.span([5.5, 7.2], 3.5, 8.5, 0.5) == (3.5, 8.5)
    assert curves.span([42.0, 70.0], 45.0, 80.0, 2.0) == (40.0, 80.0)
    with pytest.raises(curves.CurvesError, match="no finite values"):
        curves.span([], 0.0, 1.0, 0.1)
