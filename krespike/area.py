"""Area of the channel, the drawn core from its GDS, capacitors from their sizes and an estimate for the rest, and the MIM of a site and of the array."""

import argparse
import sys
from pathlib import Path

from krespike import devices
from krespike.modelbench import ModelBenchError, subcircuits

ROOT = Path(__file__).resolve().parent.parent
TOP = "krespike_channel"
DRAWN = "krespike_ota_core"
GDS = ROOT / "build" / "layout" / f"{DRAWN}.gds"

# ESTIMATES FOR WHAT IS NOT DRAWN
# A MOS device takes about four times its gate area once its source, drain, contacts and spacing are
# drawn, a folded rhigh about twice its body, and routing adds a quarter to the sum.
MOS_FACTOR = 4.0
RESISTOR_FACTOR = 2.0
ROUTING_FACTOR = 1.25
CELL_AREA_UM2 = {                                  # kit standard-cell footprints (LEF size)
    "sg13g2_inv_1": 1.44 * 3.78, "sg13g2_inv_2": 1.92 * 3.78, "sg13g2_nor2_1": 1.92 * 3.78, "sg13g2_buf_2": 2.4 * 3.78,
}

# MIM RULES
# MIM.g bounds each device and MIM.gR, a recommended rule that signoff's DRC holds, the whole chip. A site
# (input network and OTA) is held to SITE_MIM_UM2, so that one site leaves some room under MIM.gR.
SITE = ("krespike_input", "krespike_ota")
ARRAY = "krespike_array"
MIM_DEVICE_UM2 = 5625
MIM_CHIP_UM2 = 174800
SITE_MIM_UM2 = 170000


class AreaError(RuntimeError):
    pass


def netlist(paths):
    """Device lines of every subcircuit in the given files, by name."""
    found = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise AreaError(f"{path}: missing")
        text = "\n".join(line.split(";")[0] for line in path.read_text().splitlines())
        if not text.strip():
            raise AreaError(f"{path}: empty")
        try:
            found.update(subcircuits(text, path))
        except ModelBenchError as error:
            raise AreaError(str(error)) from error
    return found


def instance_kind(words):
    """Model or subcircuit name of an X line: the last word that is neither a node nor a parameter."""
    plain = [word for word in words[1:] if "=" not in word]
    if not plain:
        raise AreaError(f"{words[0]}: no model or subcircuit name")
    return plain[-1].lower()


def size(words, key):
    values = dict(word.lower().split("=", 1) for word in words if "=" in word)
    if key not in values:
        raise AreaError(f"{words[0]}: no {key}=")
    try:
        return devices.quantity(values[key]) * 1e6
    except argparse.ArgumentTypeError as error:
        raise AreaError(f"{words[0]}: {error}") from error


def tally(cells, name, totals, drawn, count=1):
    """Add the areas (um2) of one subcircuit and everything below it, by kind."""
    if name not in cells:
        raise AreaError(f"no subcircuit {name}")
    for words in cells[name]:
        kind = instance_kind(words)
        if kind == drawn:
            totals["drawn"] += count
        elif kind in cells:
            tally(cells, kind, totals, drawn, count)
        elif kind == "cap_cmim":
            totals["capacitors"] += count * size(words, "w") * size(words, "l")
        elif kind.startswith("sg13_lv_"):
            totals["mos"] += count * size(words, "w") * size(words, "l")
        elif kind == "rhigh":
            totals["resistors"] += count * size(words, "w") * size(words, "l")
        elif kind in CELL_AREA_UM2:
            totals["cells"] += count * CELL_AREA_UM2[kind]
        else:
            raise AreaError(f"{name}: {words[0]} is a {kind}, whose area is not known")
    return totals


def mim(cells, name, count=1, found=None):
    """Every cap_cmim below a subcircuit: (area in um2, count) by its own size, copies counted."""
    if name not in cells:
        raise AreaError(f"no subcircuit {name}")
    found = {} if found is None else found
    for words in cells[name]:
        kind = instance_kind(words)
        if kind == "cap_cmim":
            area = size(words, "w") * size(words, "l")
            found[area] = found.get(area, 0) + count
        elif kind in cells:
            mim(cells, kind, count, found)
    return found


def mim_figures(cells):
    site = {}
    for name in SITE:
        mim(cells, name, found=site)
    array = mim(cells, ARRAY)
    site_um2 = sum(area * count for area, count in site.items())
    array_um2 = sum(area * count for area, count in array.items())
    return {
        "site_mim_um2": site_um2,
        "site_mim_budget_um2": SITE_MIM_UM2,
        "largest_site_mim_device_um2": max(site),
        "mim_device_limit_um2": MIM_DEVICE_UM2,
        "largest_array_mim_device_um2": max(array),
        "array_mim_um2": array_um2,
        "mim_chip_recommended_um2": MIM_CHIP_UM2,
        "array_over_recommended": array_um2 / MIM_CHIP_UM2,
    }


def drawn_area(path):
    from krespike import layout_rules

    try:
        _, top = layout_rules.load(str(path))
    except layout_rules.LayoutError as error:
        raise AreaError(f"{error} (make layout)") from None
    box = top.dbbox()
    return box.width() * box.height()


def channel_area(cells, core_um2):
    totals = tally(cells, TOP, {"drawn": 0, "capacitors": 0.0, "mos": 0.0, "resistors": 0.0, "cells": 0.0}, DRAWN)
    if totals["drawn"] != 1:
        raise AreaError(f"{TOP} holds {totals['drawn']} copies of {DRAWN}, expected 1")
    rest = ROUTING_FACTOR * (MOS_FACTOR * totals["mos"] + RESISTOR_FACTOR * totals["resistors"] + totals["cells"])
    return {
        "core_um2": core_um2,
        "capacitors_um2": totals["capacitors"],
        "rest_um2": rest,
        "total_um2": core_um2 + totals["capacitors"] + rest,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(GDS))
    args = parser.parse_args(argv)
    paths = sorted((ROOT / "circuits").glob("*.sp"))
    try:
        cells = netlist(paths)
        cells.pop(DRAWN, None)
        figures = channel_area(cells, drawn_area(args.gds))
        figures.update(mim_figures(cells))
    except AreaError as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.0f}" if value >= 10 else f"{name} = {value:.3f}")
    if figures["site_mim_um2"] > SITE_MIM_UM2 or figures["largest_site_mim_device_um2"] > MIM_DEVICE_UM2:
        print(f"area: the site holds {figures['site_mim_um2']:.0f} um2 of MIM (at most {SITE_MIM_UM2}) and its largest "
              f"device {figures['largest_site_mim_device_um2']:.0f} um2 (at most {MIM_DEVICE_UM2})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
