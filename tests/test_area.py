import pytest

from krespike import area

NETLIST = """
.subckt krespike_channel a b vdd vss
Xinput a b vss krespike_input
Xcore a b vdd vss krespike_ota_core
Xinv b a vdd vss sg13g2_inv_1
.ends krespike_channel

.subckt krespike_input a b vss
XC1 a b cap_cmim w=10u l=20u     ; 200 um2
XC2 a vss cap_cmim w=10u l=10u
XM1 a b vss vss sg13_lv_nmos w=2u l=3u ng=2
XR1 a b vss rhigh w=0.5u l=100u
.ends krespike_input
"""


def write(tmp_path, text):
    path = tmp_path / "cells.sp"
    path.write_text(text)
    return path


def test_channel_area_counts_each_kind(tmp_path):
    cells = area.netlist([write(tmp_path, NETLIST)])
    figures = area.channel_area(cells, 1000.0)
    assert figures["capacitors_um2"] == pytest.approx(300.0)
    rest = area.ROUTING_FACTOR * (area.MOS_FACTOR * 6.0 + area.RESISTOR_FACTOR * 50.0 + 1.44 * 3.78)
    assert figures["rest_um2"] == pytest.approx(rest)
    assert figures["total_um2"] == pytest.approx(1300.0 + rest)


def test_repeated_instances_count_twice(tmp_path):
    text = NETLIST.replace("Xinput a b vss krespike_input", "Xinput a b vss krespike_input\nXinput2 a b vss krespike_input")
    figures = area.channel_area(area.netlist([write(tmp_path, text)]), 0.0)
    assert figures["capacitors_um2"] == pytest.approx(600.0)


def test_missing_drawn_core_fails(tmp_path):
    text = NETLIST.replace("Xcore a b vdd vss krespike_ota_core\n", "")
    with pytest.raises(area.AreaError, match="0 copies"):
        area.channel_area(area.netlist([write(tmp_path, text)]), 0.0)


def test_unknown_device_fails(tmp_path):
    text = NETLIST.replace("rhigh", "rppd")
    with pytest.raises(area.AreaError, match="rppd"):
        area.channel_area(area.netlist([write(tmp_path, text)]), 0.0)


def test_missing_size_fails(tmp_path):
    text = NETLIST.replace("cap_cmim w=10u l=20u", "cap_cmim w=10u")
    with pytest.raises(area.AreaError, match="no l="):
        area.channel_area(area.netlist([write(tmp_path, text)]), 0.0)


def test_missing_or_empty_netlist_fails(tmp_path):
    with pytest.raises(area.AreaError, match="missing"):
        area.netlist([tmp_path / "none.sp"])
    with pytest.raises(area.AreaError, match="empty"):
        area.netlist([write(tmp_path, "  \n")])


def test_missing_or_empty_gds_fails(tmp_path):
    with pytest.raises(area.AreaError, match="none.gds: no such file"):
        area.drawn_area(tmp_path / "none.gds")
    (tmp_path / "empty.gds").write_bytes(b"")
    with pytest.raises(area.AreaError, match="empty.gds: file is empty"):
        area.drawn_area(tmp_path / "empty.gds")


MIM_NETLIST = """
.subckt krespike_input a b vss
XC1 a b cap_cmim w=10u l=20u
XC2 a vss cap_cmim w=10u l=10u
.ends krespike_input

.subckt krespike_ota a b vss
XCc a b cap_cmim w=70u l=70u
.ends krespike_ota

.subckt krespike_array a b vss
Xsite0 a b vss krespike_input
Xsite1 a b vss krespike_input
Xota0 a b vss krespike_ota
Xline a vss cap_cmim w=300u l=300u
.ends krespike_array
"""


def test_site_and_array_mim_count_every_copy(tmp_path):
    figures = area.mim_figures(area.netlist([write(tmp_path, MIM_NETLIST)]))
    assert figures["site_mim_um2"] == pytest.approx(300.0 + 4900.0)
    assert figures["largest_site_mim_device_um2"] == pytest.approx(4900.0)
    assert figures["largest_array_mim_device_um2"] == pytest.approx(90000.0)
    assert figures["array_mim_um2"] == pytest.approx(2 * 300.0 + 4900.0 + 90000.0)
    assert figures["array_over_recommended"] == pytest.approx(95500.0 / area.MIM_CHIP_UM2)


def test_mim_needs_the_site_blocks(tmp_path):
    text = MIM_NETLIST.replace("krespike_ota a b vss\nXCc", "krespike_other a b vss\nXCc")
    with pytest.raises(area.AreaError, match="no subcircuit krespike_ota"):
        area.mim_figures(area.netlist([write(tmp_path, text)]))
