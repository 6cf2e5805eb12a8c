import numpy as np
import pytest

from krespike import modelbench

CORE = """* krespike_ota_core
.subckt krespike_ota_core inp inn d1 vbp vdd vss
XM1 d1 inp cs cs sg13_lv_pmos w=125u l=4u ng=10
XM2 d2 inn cs cs sg13_lv_pmos w=125u l=4u
+ ng=10
XM3 d2 d2 vss vss sg13_lv_nmos w=8u l=40u ng=8
XM4 d1 d2 vss vss sg13_lv_nmos w=8u l=40u ng=8
.ends krespike_ota_core
"""


def test_subcircuits_join_continuations_and_find_devices():
    cells = modelbench.subcircuits(CORE, "core.sp")
    devices = modelbench.mos_lines(cells["krespike_ota_core"])
    assert [device[1:] for device in devices][:2] == [("pmos", "d1", "inp", "cs", "cs"), ("pmos", "d2", "inn", "cs", "cs")]
    assert "ng=10" in devices[1][0]
    pair = modelbench.pick(devices, "core.sp", "input device", kind="pmos", gate="inp")
    assert modelbench.area(pair) == pytest.approx(125e-6 * 4e-6)


def test_a_netlist_without_subcircuits_fails_naming_it():
    with pytest.raises(modelbench.ModelBenchError, match="empty.sp"):
        modelbench.subcircuits("* nothing here\nR1 a b 1k\n", "empty.sp")


def test_a_missing_device_fails_naming_the_netlist():
    devices = modelbench.mos_lines(modelbench.subcircuits(CORE, "core.sp")["krespike_ota_core"])
    with pytest.raises(modelbench.ModelBenchError, match="core.sp"):
        modelbench.pick(devices, "core.sp", "second-stage source", kind="pmos", drain="src7")


def test_sign_off_setting_with_a_missing_header_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CORE)
    for name, value in (("SIGNOFF_HEADER", tmp_path / "header.spice"), ("SIGNOFF_NETLIST", netlist),
                        ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_CORNER", "tt_1v20_37C"),
                        ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_TEMP", "37")):
        monkeypatch.setenv(name, str(value))
    with pytest.raises(modelbench.ModelBenchError, match="header.spice"):
        modelbench.Setting()


def test_command_prints_nothing_on_a_missing_input(tmp_path, monkeypatch, capsys):
    for name, value in (("SIGNOFF_HEADER", tmp_path / "header.spice"), ("SIGNOFF_NETLIST", tmp_path / "cells.spice"),
                        ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_CORNER", "tt_1v20_37C"),
                        ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_TEMP", "37")):
        monkeypatch.setenv(name, str(value))
    assert modelbench.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "header.spice" in captured.err


def test_fit_response_recovers_a_pole():
    frequency = np.logspace(-1, 8, 181)
    gain = 100 / (1 + 1j * frequency / 6.3e3) * (1j * frequency / 20) / (1 + 1j * frequency / 20)
    (f1, f2, fz), misfit = modelbench.fit_response(frequency, gain)
    assert f1 == pytest.approx(6.3e3, rel=0.01)
    assert misfit < 0.01


def test_fit_response_rejects_a_response_with_no_upper_corner():
    frequency = np.logspace(-1, 8, 181)
    with pytest.raises(modelbench.ModelBenchError):
        modelbench.fit_response(frequency, 100 * np.ones_like(frequency, dtype=complex))


def test_missing_or_short_spectrum_fails(tmp_path):
    with pytest.raises(modelbench.ModelBenchError, match="pair_p_d1.txt"):
        modelbench.spectrum(tmp_path, "pair_p_d1")
    (tmp_path / "pair_p_d1.txt").write_text("1 2\n3 4\n")
    with pytest.raises(modelbench.ModelBenchError, match="too few"):
        modelbench.spectrum(tmp_path, "pair_p_d1")
    (tmp_path / "pair_p_d1.txt").write_text("1 x\n" * 30)
    with pytest.raises(modelbench.ModelBenchError):
        modelbench.spectrum(tmp_path, "pair_p_d1")


def test_transistor_split_without_a_raw_file_fails(tmp_path):
    with pytest.raises(modelbench.ModelBenchError, match="noise1.raw"):
        modelbench.transistor_split(tmp_path)


def test_amplifier_corner_is_gm_beta_over_two_pi_cc():
    assert modelbench.amplifier_corner_hz(40e-6, 0.01, 10e-12) == pytest.approx(6366.2, rel=1e-4)
    assert modelbench.amplifier_corner_hz(80e-6, 0.01, 10e-12) == pytest.approx(12732.4, rel=1e-4)
    with pytest.raises(modelbench.ModelBenchError, match="gm1"):
        modelbench.amplifier_corner_hz(-40e-6, 0.01, 10e-12)
    with pytest.raises(modelbench.ModelBenchError, match="Cc"):
        modelbench.amplifier_corner_hz(40e-6, 0.01, float("nan"))


def test_miller_capacitor_size_is_read_from_the_ota(tmp_path):
    assert modelbench.compensation_size() == ("70.1u", "70.1u")
    stage = tmp_path / "krespike_ota_stage2.sp"
    stage.write_text(".subckt krespike_ota_stage2 d1 out vbp vbpc gain_low vdd vss\n"
                     "XM6 out d1 vss vss sg13_lv_nmos w=16u l=40u ng=16\n"
                     "XCc2 d1 ccplate cap_cmim w=70.1u l=70.1u\n.ends krespike_ota_stage2\n")
    with pytest.raises(modelbench.ModelBenchError, match="krespike_ota_stage2.sp: 0 instances XCc"):
        modelbench.compensation_size(stage)
    with pytest.raises(modelbench.ModelBenchError, match="none.sp: missing"):
        modelbench.compensation_size(tmp_path / "none.sp")


def test_second_stage_devices_come_from_the_stage_schematic(tmp_path):
    second = modelbench.mos_lines(modelbench.stage_devices(modelbench.ROOT / "circuits" / "krespike_ota_stage2.sp"))
    assert [words[0] for words, *_ in modelbench.pick(second, "stage", "M6", kind="nmos", drain="out")] == ["XM6"]
    assert [words[0] for words, *_ in modelbench.pick(second, "stage", "M7", kind="pmos", drain="src7")] == ["XM7"]
    ota = tmp_path / "krespike_ota.sp"
    ota.write_text(".subckt krespike_ota inp inn out vbp vbpc gain_low vdd vss\n.ends krespike_ota\n")
    with pytest.raises(modelbench.ModelBenchError, match="krespike_ota.sp: no subcircuit krespike_ota_stage2"):
        modelbench.stage_devices(ota)


INPUT = """* krespike_input
.subckt krespike_input electrode reference inp inn out vref vfoot vc vpr gain_low settle settle_n settle_inn
+ settle_inn_n ztest zpark zsel zsel_n vdd vss
XMprp1 inp vpr vref vref sg13_lv_pmos w=0.15u l=40u ng=1
XMprn1 inn vpr tap tap sg13_lv_pmos w=0.15u l=40u ng=1
XMrecp inp inp vref vref sg13_lv_pmos w=0.15u l=40u ng=1
XMrecn vref vref inp vref sg13_lv_pmos w=0.15u l=40u ng=1
XMsettle_p_n inp settle vref vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMsettle_p_p inp settle_n vref vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMsettle_n_n inn settle_inn settle_tap vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMsettle_n_p inn settle_inn_n settle_tap vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMz_test_n zdrive zsel ztest vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XSp vss vc inp inp sg13_lv_pmos w=2u l=20u ng=2
XSn vss vc inn inn sg13_lv_pmos w=2u l=20u ng=2
.ends krespike_input
"""


class Netlist:
    def __init__(self, path):
        self.netlist = path


def test_settle_gates_are_a_part_of_their_own(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CORE + INPUT)
    groups, attached = modelbench.device_groups(Netlist(path))
    parts = {name: (part, node) for name, (part, node, _) in attached.items()}
    assert parts["switch_inp_msettle_p_n"] == ("switch", "inp")
    assert parts["switch_inn_msettle_n_p"] == ("switch", "inn")
    assert parts["pseudo_inp_mrecn"] == ("pseudo", "inp")
    assert parts["sink_inn_sn"] == ("sink", "inn")
    assert not any("mz_" in name for name in parts)

    # Held open, as while recording, with the inn gate's far side at the tap
    bias = {name: 0.66 for name in modelbench.CHANNEL_NODES}
    bias.update(vdd=1.32, tap=0.67)
    text = modelbench.fixture("switch_inn_msettle_n_p", attached["switch_inn_msettle_n_p"][2], bias,
                              modelbench.CORE_NETS, ("inn",))
    assert "vswitch_inn_msettle_n_p_settle_inn_n switch_inn_msettle_n_p_settle_inn_n 0 dc 1.32" in text
    assert "vswitch_inn_msettle_n_p_settle_tap switch_inn_msettle_n_p_settle_tap 0 dc 0.67" in text


def test_an_unknown_device_on_an_input_fails_naming_it(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CORE + INPUT.replace(".ends krespike_input",
                                         "XMreset inn rst vref vss sg13_lv_nmos w=0.5u l=0.13u ng=1\n.ends krespike_input"))
    with pytest.raises(modelbench.ModelBenchError, match="XMreset on inn has its gate on rst"):
        modelbench.device_groups(Netlist(path))
