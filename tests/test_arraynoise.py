from pathlib import Path

import numpy as np
import pytest

from krespike import arraynoise
from tests.test_post import write_raw

ROOT = Path(__file__).resolve().parent.parent


def test_body_leaves_out_the_netlist_blocks_and_keeps_the_rest():
    text = arraynoise.DECK.read_text()
    kept = arraynoise.body(text, {"krespike_input", "krespike_mux"}, arraynoise.DECK)
    assert "krespike_input.sp" not in kept
    assert "krespike_mux.sp" not in kept
    assert f'.include "{ROOT / "circuits" / "krespike_array.sp"}"' in kept
    assert not any(line.strip() == ".end" for line in kept.splitlines())


def test_body_without_the_closed_gate_is_refused():
    with pytest.raises(arraynoise.ArrayNoiseError, match="array_noise.sp: no title or no line 'Vsel0"):
        arraynoise.body("title\n.end\n", set(), arraynoise.DECK)


def test_missing_include_is_named():
    text = "title\n.include benches/nothing_here.sp\n" + arraynoise.CLOSED + arraynoise.SETTLE_OPEN
    with pytest.raises(arraynoise.ArrayNoiseError, match="nothing_here.sp is missing"):
        arraynoise.body(text, set(), arraynoise.DECK)


def test_nodesets_cover_node_voltages_only(tmp_path):
    path = tmp_path / "held_op.raw"
    write_raw(path, "Operating Point", [
        ("v(xarray.inp0)", "voltage", [0.595]),
        ("v(xarray.x1#dbody)", "voltage", [0.1]),
        ("i(vdd)", "current", [-1e-5]),
    ])
    assert arraynoise.nodesets(path) == ".nodeset v(xarray.inp0)=0.595\n"


def test_nodesets_leave_out_settle_drive(tmp_path):
    path = tmp_path / "held_op.raw"
    write_raw(path, "Operating Point", [
        ("v(xarray.settle)", "voltage", [1.08]),
        ("v(xarray.inn_gate_n)", "voltage", [0.0]),
        ("v(xarray.xsettle.xinn_n.x1)", "voltage", [0.5]),
        ("v(xarray.settle_req)", "voltage", [0.0]),
        ("v(xarray.xinput0.settle_tap)", "voltage", [0.54]),
    ])
    assert arraynoise.nodesets(path) == ".nodeset v(xarray.xinput0.settle_tap)=0.54\n"


def test_operating_point_without_voltages_is_refused(tmp_path):
    path = tmp_path / "held_op.raw"
    write_raw(path, "Operating Point", [("i(vdd)", "current", [-1e-5])])
    with pytest.raises(arraynoise.ArrayNoiseError, match="held_op.raw: no node voltages"):
        arraynoise.nodesets(path)


def test_missing_environment_is_named(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(arraynoise.ArrayNoiseError, match=r"\$SIGNOFF_HEADER is not set"):
        arraynoise.environment()


def test_body_without_settle_is_refused():
    with pytest.raises(arraynoise.ArrayNoiseError, match="no title or no line 'Vsettle settle vss 0'"):
        arraynoise.body("title\n" + arraynoise.CLOSED, set(), arraynoise.DECK)
