import re

import pytest

from krespike import bench, curves, recovery, settle, spice


def test_mode_benches_take_their_own_post_script(tmp_path, monkeypatch):
    called = []
    monkeypatch.setattr(spice, "run", lambda deck, folder: "")
    monkeypatch.setattr(spice, "figures", lambda log: {})
    monkeypatch.setattr(settle, "figures", lambda name, folder: called.append(name) or {"settle_recovery_ms": 0.2})
    _, found = bench.run("settle_recovery", "tt", folder=tmp_path, core=None)
    assert called == ["settle_recovery"]
    assert found["settle_recovery_ms"] == 0.2


def test_offset_current_reaches_the_deck():
    path, lines = bench.deck_text("settle_recovery")
    changed = bench.with_params(lines, {"offset_current": 2e-12}, path)
    assert ".param offset_current=2e-12" in changed


def test_every_run_has_its_own_folder():
    runs = [recovery.Run(current, low) for low in recovery.GAINS_LOW for current in recovery.OFFSET_CURRENTS_PA]
    assert len({run.folder() for run in runs}) == len(runs)


def test_missing_figure_names_the_run_log():
    run = recovery.Run(2.0, 0)
    found = {name: 1.0 for name in recovery.NAMES if name != "recovery_level_mv"}
    with pytest.raises(curves.CurvesError, match=re.escape(f"{run.log()}: no figure 'recovery_level_mv'")):
        recovery.table({run: ({}, found)})


def test_rows_are_ordered_by_setting_and_current():
    found = {name: 1.0 for name in recovery.NAMES}
    runs = [recovery.Run(2.0, 1), recovery.Run(-2.0, 0), recovery.Run(4.0, 0)]
    rows = recovery.table({run: ({}, found) for run in runs})
    assert [(low, current) for low, current, _ in rows] == [(0, -2.0), (0, 4.0), (1, 2.0)]
