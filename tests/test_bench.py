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


def test_gain_setting_follows_the_deck_default():
    lines = ["title", ".param gain_low=0", "vgain gain_drive 0 {gain_low*vdd}", ".end"]
    set_low = bench.with_gain_low(lines, 1, "deck.sp")
    assert set_low[-2:] == [".param gain_low=1", ".end"]
    assert set_low.index(".param gain_low=1") > set_low.index(".param gain_low=0")


def test_gain_setting_needs_a_deck_that_uses_it():
    with pytest.raises(spice.SpiceError, match="never uses"):
        bench.with_gain_low(["title", "vdd vdd 0 {vdd}", ".end"], 1, "deck.sp")
    with pytest.raises(spice.SpiceError, match="no .end"):
        bench.with_gain_low(["title", "vgain gain_drive 0 {gain_low*vdd}"], 1, "deck.sp")


def test_extracted_core_replaces_the_schematic_include():
    lines = ["title", ".include circuits/krespike_input.sp", bench.CORE_INCLUDE, ".end"]
    replaced = bench.with_core(lines, "/build/core.spice", "deck.sp")
    assert replaced[2] == '.include "/build/core.spice"'
    assert replaced[1] == lines[1]
    with pytest.raises(spice.SpiceError, match="no line"):
        bench.with_core(lines[:2] + lines[3:], "/build/core.spice", "deck.sp")


def test_own_runs_take_the_configuration_options_and_includes(tmp_path):
    config = tmp_path / "channel.toml"
    included = tmp_path / "cells.spice"
    included.write_text("* cells\n")
    config.write_text(f'[spice]\noptions = "abstol=1e-10"\ninclude = ["{included}"]\n')
    assert spice.project_spice(config) == ("abstol=1e-10", [str(included)])
    config.write_text(f'[spice]\ninclude = ["{tmp_path / "none.spice"}"]\n')
    with pytest.raises(spice.SpiceError, match="none.spice is missing"):
        spice.project_spice(config)


def test_parameters_are_set_alike_in_either_order():
    lines = ["title", "Xsite site electrode vss electrode rseal={site_rseal} ce={site_ce}",
             "Xbath bath reference vss electrode scale={reference_scale}", ".end"]
    first = bench.with_params(lines, {"site_rseal": 20e3, "reference_scale": 1}, "deck.sp")
    second = bench.with_params(lines, {"reference_scale": 1, "site_rseal": 20e3}, "deck.sp")
    assert first == second
    assert first[-3:] == [".param reference_scale=1", ".param site_rseal=20000", ".end"]
    assert bench.params_label({"site_rseal": 20e3, "site_ce": 2e-9}) == bench.params_label(
        {"site_ce": 2e-9, "site_rseal": 20e3})
    assert bench.params_label({"site_rseal": 20e3}) != bench.params_label({"site_rseal": 200e3})
    assert bench.params_label({"site_ce": 5e-10}) != bench.params_label({"site_rseal": 5e-10})


def test_a_parameter_the_deck_never_uses_is_refused():
    lines = ["title", "Xsite site electrode vss electrode rseal={site_rseal}", "* ce={site_ce}", ".end"]
    with pytest.raises(spice.SpiceError, match=r"deck.sp: the deck never uses \{site_ce\}"):
        bench.with_params(lines, {"site_rseal": 10e3, "site_ce": 1e-9}, "deck.sp")
    with pytest.raises(spice.SpiceError, match="deck.sp: parameter site_rseal must be a finite number"):
        bench.with_params(lines, {"site_rseal": float("nan")}, "deck.sp")


def test_a_parameter_used_in_an_included_file_is_found(tmp_path):
    parts = tmp_path / "parts.sp"
    parts.write_text("Xbath bath reference vss electrode scale={reference_scale}\n")
    lines = ["title", f'.include "{parts}"', ".end"]
    assert bench.with_params(lines, {"reference_scale": 1000}, "deck.sp")[-2] == ".param reference_scale=1000"
    with pytest.raises(spice.SpiceError, match="missing.sp"):
        bench.with_params(["title", ".include missing.sp", ".end"], {"site_ce": 1e-9}, "deck.sp")


def test_channel_benches_take_the_electrode_parameters():
    for name in ("ac", "cmrr", "loop"):
        path, lines = bench.deck_text(name)
        assert bench.with_params(lines, {"site_rseal": 300e3, "site_ce": 0.5e-9, "reference_scale": 1}, path)


def test_gain_low_keyword_and_parameter_must_agree():
    assert bench.merged_params({"site_rseal": 10e3}, 1) == {"site_rseal": 10e3, "gain_low": 1}
    assert bench.params_label(bench.merged_params(None, 1)) == "_34db"
    with pytest.raises(spice.SpiceError, match="gain_low is set to both"):
        bench.run("ac", "tt", gain_low=1, params={"gain_low": 0})
