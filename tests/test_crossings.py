import math

import pytest

from krespike import bench, crossings, post, spice

NETLIST = """* krespike_ota_core, extracted by Magic
.subckt krespike_ota_core inp inn d1 vbp vdd vss
X0 d1 d2 vss vss sg13_lv_nmos w=1u l=40u pre_layout=0
.ends
"""
TYPICAL = crossings.Case("", "tt", 1.2, 37.0, "typ")


def point(vc, tail):
    return {"op_vc_v": vc, "op_servo_tail_v": tail}


def room_verdict(vc, tail, case=TYPICAL):
    found = point(vc, tail)
    found.update(crossings.servo_room_mv(found))
    return crossings.verdict(case, crossings.ROOM, found, None)


# ROOM IN THE SERVO'S RANGE

def test_room_is_measured_from_both_ends_of_the_range():
    room = crossings.servo_room_mv(point(0.738, 0.916))
    assert room["vc_above_bottom_mv"] == pytest.approx(638.0, abs=1e-9)
    assert room["vc_below_top_mv"] == pytest.approx(78.0, abs=1e-9)


def test_room_follows_the_margin_of_the_operating_point_check(monkeypatch):
    monkeypatch.setattr(post, "SERVO_MARGIN_V", 0.2)
    room = crossings.servo_room_mv(point(0.738, 0.916))
    assert room["vc_above_bottom_mv"] == pytest.approx(538.0, abs=1e-9)
    assert room["vc_below_top_mv"] == pytest.approx(-22.0, abs=1e-9)


def test_vc_near_the_top_misses_at_the_top_only():
    assert room_verdict(0.79, 0.91) == "misses: vc_below_top_mv below 60"


def test_vc_near_the_bottom_misses_at_the_bottom_only():
    assert room_verdict(0.13, 0.91) == "misses: vc_above_bottom_mv below 60"


def test_room_just_over_the_limit_meets_and_just_under_misses():
    assert room_verdict(0.749, 0.91) == "meets"
    assert room_verdict(0.752, 0.91) == "misses: vc_below_top_mv below 60"


def test_vc_past_the_top_is_a_negative_room():
    room = crossings.servo_room_mv(point(0.83, 0.91))
    assert room["vc_below_top_mv"] == pytest.approx(-20.0, abs=1e-9)


@pytest.mark.parametrize("found", [{}, {"op_vc_v": 0.5}, {"op_servo_tail_v": 0.9}, point(math.nan, 0.9),
                                   spice.figures("op_vc_v = garbled\nop_servo_tail_v = 0.9\n")])
def test_missing_or_garbled_operating_point_fails_the_case(found):
    assert crossings.servo_room_mv(found) == {}
    text = crossings.verdict(TYPICAL, crossings.ROOM, found, None)
    assert text == "misses: no vc_above_bottom_mv, no vc_below_top_mv"


def test_channel_benches_are_judged_on_their_room_and_block_checks_are_not():
    assert crossings.figure_names("ac", ("gain_db",)) == ("gain_db", *crossings.ROOM)
    assert crossings.figure_names("blocks/bias_check", ("vbp_v",)) == ("vbp_v",)


def test_room_is_shown_after_a_fault_and_other_figures_are_not():
    found = {"gain_db": 40.0, "vc_below_top_mv": 29.1}
    assert crossings.cell("vc_below_top_mv", found, "operating point outside its bounds") == "29"
    assert crossings.cell("gain_db", found, "operating point outside its bounds") == "n/r"
    assert crossings.verdict(TYPICAL, ("gain_db",), found, "bad point") == "fails: bad point"


# LIMITS BY GAIN SETTING

def test_gain_limit_follows_the_gain_setting():
    low = crossings.Case("", "tt", 1.2, 37.0, "typ", gain_low=1)
    high = crossings.Case("", "tt", 1.2, 37.0, "typ", gain_low=0)
    assert crossings.verdict(low, ("gain_db",), {"gain_db": 34.1}, None) == "meets"
    assert crossings.verdict(high, ("gain_db",), {"gain_db": 34.1}, None) == "misses: gain_db below 39"
    assert crossings.verdict(low, ("gain_db",), {"gain_db": 40.0}, None) == "misses: gain_db above 35"


def test_noise_limit_is_six_microvolts():
    assert crossings.verdict(TYPICAL, ("input_uvrms",), {"input_uvrms": 5.4}, None) == "meets"
    assert crossings.verdict(TYPICAL, ("input_uvrms",), {"input_uvrms": 6.1}, None) == "misses: input_uvrms above 6"


# CASES

def test_ac_loop_and_noise_run_at_both_gain_settings():
    crossing = crossings.Case("x", "ss", 1.08, 0.0, "wcs")
    for deck in ("ac", "loop", "noise"):
        assert [case.gain_low for case in crossings.settings(crossing, deck)] == [0, 1]
    assert crossings.settings(crossing, "servo_loop") == [crossing]
    assert crossings.settings(crossing, "blocks/bias_check") == [crossing]


def test_noise_runs_at_every_crossing_and_at_ff_low_supply_low_reference():
    crossing = [crossings.Case("x", "ss", 1.08, 0.0, "wcs")]
    tolerance = [crossings.Case("", "tt", 1.2, 37.0, "typ", 0.9)]
    noise = [crossings.Case(*case) for case in crossings.NOISE_CASES]
    assert (noise[0].process, noise[0].vdd, noise[0].temp, noise[0].iref_scale) == ("ff", 1.08, 70.0, 0.9)
    found = crossings.jobs(crossing, tolerance, noise)
    noise_runs = [case for case, deck in found if deck == "noise"]
    assert sorted((case.name, case.gain_low) for case in noise_runs) == sorted(
        [("x", 0), ("x", 1), (noise[0].name, 0), (noise[0].name, 1)])
    assert len([1 for case, deck in found if deck == "ac"]) == 4
    assert len(found) == len(set(found))


def test_the_34_db_setting_has_its_own_folder_label_and_command():
    low = crossings.Case("", "ff", 1.08, 70.0, "bcs", 0.9, 1)
    high = crossings.Case("", "ff", 1.08, 70.0, "bcs", 0.9, 0)
    assert low.folder("noise") != high.folder("noise")
    assert low.label().endswith("iref x0.9, 34 dB")
    assert low.command("noise").endswith("--iref-scale 0.9 --gain-low 1")


def test_site_extremes_join_the_reference_tolerance_at_the_band_edges():
    _, tolerance, _ = crossings.cases()
    sites = [(case.process, case.iref_scale, case.site_rseal) for case in tolerance if case.site_rseal is not None]
    assert sites == [("ss", 0.9, 10e3), ("ff", 1.1, 300e3)]
    high = crossings.Case("", "ff", 1.32, 70.0, "bcs", 1.1, 0, 300e3)
    assert high.folder("ac") != crossings.Case("", "ff", 1.32, 70.0, "bcs", 1.1, 0).folder("ac")
    assert high.label().endswith("iref x1.1, site at 300 kOhm, 40 dB")
    assert high.command("ac").endswith("--iref-scale 1.1 --site-rseal 300000 --gain-low 0")


def test_site_sealing_resistance_is_set_in_the_deck(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt krespike_ota_core inp inn d1 vbp vdd vss\n.ends\n")
    text = crossings.deck_text(crossings.Case("", "ff", 1.32, 70.0, "bcs", 1.1, 0, 300e3), "ac", netlist)
    lines = text.splitlines()
    assert lines.index(".param site_rseal=300000") < lines.index(".end")
    plain = crossings.deck_text(crossings.Case("", "ff", 1.32, 70.0, "bcs", 1.1, 0), "ac", netlist)
    assert ".param site_rseal" not in plain


# EXTRACTED CORE

def test_every_channel_bench_of_the_crossings_uses_the_core():
    decks = [deck for _, benches in crossings.BLOCKS for deck, _ in benches]
    for deck in decks:
        assert crossings.uses_core(deck) == (deck in crossings.CHANNEL_BENCHES)
        _, lines = bench.deck_text(deck)
        if deck in crossings.CHANNEL_BENCHES:
            assert crossings.CORE_INCLUDE in [line.strip() for line in lines]


def test_extracted_core_takes_the_place_of_the_schematic(tmp_path):
    netlist = tmp_path / "krespike_ota_core.spice"
    netlist.write_text(NETLIST)
    _, lines = bench.deck_text("noise")
    replaced = crossings.with_core(lines, netlist, "noise.sp")
    assert f'.include "{netlist}"' in replaced
    assert crossings.CORE_INCLUDE not in [line.strip() for line in replaced]
    assert len(replaced) == len(lines)


def test_deck_without_the_core_include_is_refused(tmp_path):
    netlist = tmp_path / "krespike_ota_core.spice"
    netlist.write_text(NETLIST)
    with pytest.raises(crossings.CrossingsError, match="deck.sp: no line"):
        crossings.with_core(["title", ".include circuits/krespike_input.sp", ".end"], netlist, "deck.sp")


@pytest.mark.parametrize("text, message", [
    (None, "no extracted netlist"),
    ("", "is empty"),
    ("garbled\x00text\n", "holds no .subckt krespike_ota_core"),
    (".subckt krespike_ota_core_old a b\n.ends\n", "holds no .subckt krespike_ota_core"),
    (NETLIST.replace(".ends\n", ""), "has no .ends line"),
])
def test_missing_empty_or_garbled_netlist_is_refused(tmp_path, text, message):
    netlist = tmp_path / "krespike_ota_core.spice"
    if text is not None:
        netlist.write_text(text)
    with pytest.raises(crossings.CrossingsError, match=message):
        crossings.with_core(["title", crossings.CORE_INCLUDE, ".end"], netlist, "deck.sp")


def test_failed_build_step_stops_with_its_command(tmp_path):
    with pytest.raises(crossings.CrossingsError, match="'false' exited with 1"):
        crossings.build_core(steps=(("false",),), netlist=tmp_path / "core.spice")


def test_missing_build_tool_is_named(tmp_path):
    with pytest.raises(crossings.CrossingsError, match="nosuchtool is not on PATH"):
        crossings.build_core(steps=(("nosuchtool",),), netlist=tmp_path / "core.spice")


def test_netlist_left_by_an_earlier_build_is_never_used(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(NETLIST)
    with pytest.raises(crossings.CrossingsError, match="no extracted netlist"):
        crossings.build_core(steps=(("true",),), netlist=netlist)
    assert not netlist.exists()


def test_build_returns_the_netlist_that_the_steps_write(tmp_path):
    netlist = tmp_path / "core.spice"
    source = tmp_path / "written.spice"
    source.write_text(NETLIST)
    assert crossings.build_core(steps=(("cp", str(source), str(netlist)),), netlist=netlist) == netlist
