import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
MIM = (36, 0)
MIM_G_UM2 = 5625.0              # largest MIM device that the kit's DRC allows


def draw(cell, folder, pdk_root=None):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH, so the layout scripts cannot be run"
    env = dict(os.environ, KLAYOUT_PATH=str(KIT / "libs.tech" / "klayout"))
    if pdk_root is not None:
        env["PDK_ROOT"] = str(pdk_root)
    return subprocess.run([klayout, "-zz", "-r", str(ROOT / "layout" / f"{cell}.py")], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=300)


def drawn_top(cell, folder):
    result = draw(cell, folder)
    assert result.returncode == 0, result.stdout + result.stderr
    layout = db.Layout()
    layout.read(str(folder / "build" / "layout" / f"{cell}.gds"))
    return layout, layout.top_cell()


def schematic(cell):
    return (ROOT / "circuits" / f"{cell}.sp").read_text()


@pytest.mark.parametrize("cell", ["krespike_ota_core", "krespike_ota_stage2"])
def test_every_port_is_labelled_in_the_top_cell(tmp_path, cell):
    layout, top = drawn_top(cell, tmp_path)
    assert top.name == cell
    labels = {shape.text_string.lower() for index in layout.layer_indexes()
              for shape in top.shapes(index).each() if shape.is_text()}
    ports = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", schematic(cell), re.MULTILINE).group(1).lower().split()
    assert set(ports) <= labels


def test_each_miller_capacitor_is_one_device_of_its_schematic_size(tmp_path):
    layout, top = drawn_top("krespike_ota_stage2", tmp_path)
    mim = db.Region(top.begin_shapes_rec(layout.find_layer(*MIM))).merged()
    areas = sorted(polygon.area() * layout.dbu ** 2 for polygon in mim.each())
    sizes = re.findall(r"^XCc2?\s.*cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u", schematic("krespike_ota_stage2"), re.MULTILINE)
    assert len(sizes) == 2
    assert areas == pytest.approx(sorted(float(w) * float(l) for w, l in sizes), abs=1e-3)
    assert max(areas) < MIM_G_UM2


def test_missing_standard_cells_stop_the_stage_before_any_gds(tmp_path):
    result = draw("krespike_ota_stage2", tmp_path, pdk_root=tmp_path / "nokit")
    assert result.returncode != 0
    assert "sg13g2_stdcell.gds" in result.stdout + result.stderr
    assert not (tmp_path / "build").exists()
