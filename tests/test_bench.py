import pytest

from krespike import bench, spice


def test_reference_scale_is_set_on_the_channel_instance():
    lines = ["title", "vdd vdd 0 {vdd}", "Xbench site bath out sample vref vdd 0 krespike_bench_site"]
    scaled = bench.scaled_reference(lines, 0.9, "deck.sp")
    assert scaled[2].endswith("krespike_bench_site iscale=0.9")
    assert scaled[:2] == lines[:2]


def test_reference_scale_needs_the_channel_instance():
    with pytest.raises(spice.SpiceError, match="deck.sp"):
        bench.scaled_reference(["title", "Xota inp inn out vbp vbpc vdd 0 krespike_ota"], 1.1, "deck.sp")


def test_missing_bench_deck_is_named():
    with pytest.raises(spice.SpiceError, match="nosuchbench.sp"):
        bench.deck_text("nosuchbench")


def test_unknown_process_corner_is_refused():
    with pytest.raises(spice.SpiceError, match="unknown process corner 'zz'"):
        spice.corner("zz")


def test_kit_without_models_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="no ngspice models"):
        spice.header("tt", 1.2, 37.0)


def test_wrong_kit_in_limits_has_no_corners(tmp_path):
    limits = tmp_path / "nokit.limits.toml"
    limits.write_text('kind = "models"\nkit = "nokit"\n')
    with pytest.raises(spice.SpiceError, match="no \\[\\[corner\\]\\] entries"):
        spice.locked_corners(limits)


def test_passive_corner_overrides_the_locked_one():
    assert spice.corner("ss")["passives"] == "wcs"
    assert spice.corner("ss", passives="bcs")["passives"] == "bcs"


def test_unknown_passive_corner_is_named(capsys):
    with pytest.raises(spice.SpiceError, match="unknown passive corner 'nopassive'"):
        spice.corner("ff", passives="nopassive")
    assert bench.main(["ac", "--corner", "ff", "--passives", "nopassive"]) == 1
    assert "nopassive" in capsys.readouterr().err
