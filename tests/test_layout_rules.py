import os
import re

import klayout.db as db
import pytest

from krespike import layout_rules
from krespike.layout_rules import ACTIV, GATPOLY, METAL1, METAL2, METAL5, NWELL, PSD, TOPMETAL2


def write_gds(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def check(path, capsys):
    code = layout_rules.main([path])
    captured = capsys.readouterr()
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", captured.out, re.M)}
    return code, figures, captured


# LU.B
def nplus_and_tie(nplus, tie):
    return {ACTIV: [nplus, tie], PSD: [tie]}


# A tie in line with the N+ square, and one diagonal to it, where the reach must be Euclidean
@pytest.mark.parametrize("tie_x, tie_y, code, reach", [
    (20.0, 0, 0, 20.0), (20.01, 0, 1, 20.01), (12.0, 16, 0, 20.0), (12.01, 16, 1, 20.006),
])
def test_lu_b_single_tie(tmp_path, capsys, tie_x, tie_y, code, reach):
    path = write_gds(tmp_path / "lu.gds", nplus_and_tie((0, 0, 1, 1), (tie_x, tie_y, tie_x + 1, tie_y + 1)))
    result, figures, _ = check(path, capsys)
    assert result == code
    assert figures["lu_b_worst_um"] == pytest.approx(reach, abs=1e-3)
    assert figures["lu_b_nplus_um2"] == pytest.approx(1.0)


@pytest.mark.parametrize("length, code, reach", [(40.0, 0, 20.0), (40.02, 1, 20.01)])
def test_lu_b_worst_point_inside_the_area(tmp_path, capsys, length, code, reach):
    shapes = {ACTIV: [(0, 0, length, 1), (-1, 0, 0, 1), (length, 0, length + 1, 1)],
              PSD: [(-1, 0, 0, 1), (length, 0, length + 1, 1)]}
    result, figures, _ = check(write_gds(tmp_path / "lu.gds", shapes), capsys)
    assert result == code
    assert figures["lu_b_worst_um"] == pytest.approx(reach, abs=2e-3)


def test_lu_b_ignores_nplus_in_a_well_and_p_plus_under_a_gate_or_in_a_well(tmp_path, capsys):
    shapes = {ACTIV: [(0, 0, 1, 1), (100, 0, 101, 1), (5, 0, 6, 1), (10, 0, 11, 1), (30, 0, 31, 1)],
              PSD: [(5, 0, 6, 1), (10, 0, 11, 1), (30, 0, 31, 1)],
              NWELL: [(99, -1, 102, 2), (9, -1, 12, 2)], GATPOLY: [(5, -1, 6, 2)]}
    result, figures, _ = check(write_gds(tmp_path / "lu.gds", shapes), capsys)
    assert result == 1
    assert figures["lu_b_worst_um"] == pytest.approx(30.0, abs=1e-3)


def test_lu_b_without_any_tie_fails(tmp_path, capsys):
    result, figures, captured = check(write_gds(tmp_path / "lu.gds", {ACTIV: [(0, 0, 1, 1)]}), capsys)
    assert result == 1
    assert figures["lu_b_worst_um"] == float("inf")
    assert "LU.b" in captured.err


# WIDE-LINE SPACING
# rule name, layer, width of a wide line, bound on the run, space, width of the neighbour
RULES = [
    ("m1_e", METAL1, 0.30, 1.0, 0.22, 0.16),
    ("m1_f", METAL1, 10.0, 10.0, 0.60, 0.16),
    ("mn_e", METAL2, 0.39, 1.0, 0.24, 0.20),
    ("mn_e", METAL5, 0.39, 1.0, 0.24, 0.20),
    ("mn_f", METAL2, 10.0, 10.0, 0.60, 0.20),
    ("tm2_br", TOPMETAL2, 5.0, 50.0, 5.0, 2.0),
]
STEP = 0.01


def line_pair(layer, wide, run, space, narrow):
    """A wide line 2 um longer than the run at each end, and a narrow neighbour of the run's length."""
    return {layer: [(0, -2, wide, run + 2), (wide + space, 0, wide + space + narrow, run)]}


@pytest.mark.parametrize("rule", RULES, ids=lambda rule: f"{rule[0]}-{rule[1][0]}")
@pytest.mark.parametrize("case, code", [
    ("space at the limit", 0), ("space just under", 1),
    ("width at the limit", 0), ("width just over", 1),
    ("run at the limit", 0), ("run just over", 1),
])
def test_wide_spacing(tmp_path, capsys, rule, case, code):
    name, layer, width, run, space, narrow = rule
    wide, length, gap = width + STEP, run + 1, space
    if case == "space just under":
        gap = space - STEP / 2
    elif case == "width at the limit":
        wide, gap = width, space - STEP / 2
    elif case == "width just over":
        gap = space - STEP / 2
    elif case == "run at the limit":
        length, gap = run, space - STEP / 2
    elif case == "run just over":
        length, gap = run + STEP, space - STEP / 2
    result, figures, captured = check(write_gds(tmp_path / "m.gds", line_pair(layer, wide, length, gap, narrow)), capsys)
    assert result == code, captured.err
    if code:
        assert figures[f"{name}_margin_um"] == pytest.approx(-STEP / 2, abs=1e-4)
        assert name in captured.err
    elif case == "space at the limit":
        assert figures[f"{name}_margin_um"] == pytest.approx(0.0, abs=1e-4)
        assert figures[f"{name}_pairs"] == 1
    else:
        assert figures[f"{name}_pairs"] == 0


def test_wide_spacing_reports_the_worst_of_two_pairs(tmp_path, capsys):
    shapes = {METAL1: [(0, 0, 0.4, 5), (0.65, 0, 0.81, 5), (-0.36, 0, -0.2, 5)]}
    result, figures, _ = check(write_gds(tmp_path / "m.gds", shapes), capsys)
    assert result == 1
    assert figures["m1_e_pairs"] == 2
    assert figures["m1_e_margin_um"] == pytest.approx(-0.02, abs=1e-4)
    shapes = {METAL1: [(0, 0, 0.4, 5), (0.6, 0, 0.76, 5), (-0.41, 0, -0.25, 5)]}
    result, figures, _ = check(write_gds(tmp_path / "m.gds", shapes), capsys)
    assert figures["m1_e_margin_um"] == pytest.approx(-0.02, abs=1e-4)


def test_wide_spacing_counts_only_the_wide_part_of_a_line(tmp_path, capsys):
    # A wide pad of 0.9 um run on a narrow line; the neighbour faces 3 um of the line.
    shapes = {METAL1: [(0, 0, 0.16, 3), (0, 1, 0.4, 1.9), (0.6, 0, 0.76, 3)]}
    result, figures, _ = check(write_gds(tmp_path / "m.gds", shapes), capsys)
    assert result == 0
    assert figures["m1_e_pairs"] == 0


# UNREADABLE INPUT
def test_missing_gds_fails(tmp_path, capsys):
    path = str(tmp_path / "absent.gds")
    result, figures, captured = check(path, capsys)
    assert result == 2
    assert path in captured.err
    assert captured.out == ""


def test_empty_gds_fails(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    result, _, captured = check(str(path), capsys)
    assert result == 2
    assert str(path) in captured.err
    assert captured.out == ""


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    result, _, captured = check(str(path), capsys)
    assert result == 2
    assert str(path) in captured.err
    assert captured.out == ""


def test_truncated_gds_fails(tmp_path, capsys):
    whole = write_gds(tmp_path / "whole.gds", {METAL1: [(0, 0, 1, 1)]})
    path = tmp_path / "truncated.gds"
    path.write_bytes(open(whole, "rb").read()[:60])
    result, _, captured = check(str(path), capsys)
    assert result == 2
    assert captured.out == ""


# KIT LAYER MAP
def test_layer_numbers_match_the_kit():
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    text = open(properties).read()
    kit = dict(re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)", text))
    for name, layer in [("Activ", ACTIV), ("GatPoly", GATPOLY), ("pSD", PSD), ("NWell", NWELL), ("Metal1", METAL1),
                        ("Metal2", METAL2), ("Metal3", layout_rules.METAL3), ("Metal4", layout_rules.METAL4),
                        ("Metal5", METAL5), ("TopMetal2", TOPMETAL2)]:
        assert kit[f"{name}.drawing"] == f"{layer[0]}/{layer[1]}", name
