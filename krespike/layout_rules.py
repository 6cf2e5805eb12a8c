"""Measures two SG13G2 layout rules on a GDS: LU.b substrate-tie reach and the wide-line spacing rules."""
import argparse
import math
import os
import sys

import klayout.db as db
import numpy as np

# KIT LAYERS
# Numbers as in the kit's layer map (libs.tech/klayout/tech, sg13g2.map and sg13g2.lyp).
ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

LU_B_REACH_UM = 20.0

# SPACING RULES
# name, layers, width that makes a line wide, run above which the rule applies, space (um).
# A line is wide where it is strictly wider than the width, and the run must strictly exceed its bound.
SPACING_RULES = [
    ("m1_e", [METAL1], 0.30, 1.0, 0.22),
    ("m1_f", [METAL1], 10.0, 10.0, 0.60),
    ("mn_e", [METAL2, METAL3, METAL4, METAL5], 0.39, 1.0, 0.24),
    ("mn_f", [METAL2, METAL3, METAL4, METAL5], 10.0, 10.0, 0.60),
    ("tm2_br", [TOPMETAL2], 5.0, 50.0, 5.0),
]

SEARCH_LEVELS = 60
SEARCH_CELLS = 2_000_000


class LayoutError(Exception):
    pass


def load(path):
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    if os.path.getsize(path) == 0:
        raise LayoutError(f"{path}: file is empty")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot be read as a layout ({error})") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise LayoutError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def boxes(shapes, dbu, what):
    """Rectangles of a Manhattan region, as an (n, 4) array in um."""
    if not shapes.non_rectilinear().is_empty():
        raise LayoutError(f"{what} has non-Manhattan shapes, which this script does not measure")
    rows = []
    for polygon in shapes.decompose_trapezoids_to_region().each():
        box = polygon.bbox()
        if not polygon.is_box():
            raise LayoutError(f"{what} did not split into rectangles")
        rows.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return np.array(rows, dtype=float).reshape(-1, 4)


def distance_to_boxes(x, y, targets, chunk=20000):
    result = np.empty_like(x)
    for start in range(0, len(x), chunk):
        px = x[start:start + chunk, None]
        py = y[start:start + chunk, None]
        dx = np.maximum(np.maximum(targets[None, :, 0] - px, px - targets[None, :, 2]), 0.0)
        dy = np.maximum(np.maximum(targets[None, :, 1] - py, py - targets[None, :, 3]), 0.0)
        result[start:start + chunk] = np.hypot(dx, dy).min(axis=1)
    return result


def farthest_point(areas, ties, tolerance):
    """Largest distance from any point of the areas to the nearest tie, to within the tolerance.

    Branch and bound over rectangles: the distance is 1-Lipschitz, so a cell whose centre lies at d
    holds no point beyond d plus its half-diagonal, and cells that cannot beat the best point are dropped.
    """
    if len(areas) == 0:
        return 0.0, None
    if len(ties) == 0:
        return math.inf, ((areas[0, 0] + areas[0, 2]) / 2, (areas[0, 1] + areas[0, 3]) / 2)

    corners_x = np.concatenate([areas[:, 0], areas[:, 0], areas[:, 2], areas[:, 2]])
    corners_y = np.concatenate([areas[:, 1], areas[:, 3], areas[:, 1], areas[:, 3]])
    reach = distance_to_boxes(corners_x, corners_y, ties)
    worst = int(np.argmax(reach))
    best, where = float(reach[worst]), (float(corners_x[worst]), float(corners_y[worst]))

    cells = areas
    for _ in range(SEARCH_LEVELS):
        centre_x = (cells[:, 0] + cells[:, 2]) / 2
        centre_y = (cells[:, 1] + cells[:, 3]) / 2
        reach = distance_to_boxes(centre_x, centre_y, ties)
        worst = int(np.argmax(reach))
        if reach[worst] > best:
            best, where = float(reach[worst]), (float(centre_x[worst]), float(centre_y[worst]))
        half_diagonal = np.hypot(cells[:, 2] - cells[:, 0], cells[:, 3] - cells[:, 1]) / 2
        open_cells = reach + half_diagonal > best + tolerance
        if not open_cells.any():
            return best, where
        cells, centre_x, centre_y = cells[open_cells], centre_x[open_cells], centre_y[open_cells]
        if 4 * len(cells) > SEARCH_CELLS:
            break
        cells = np.concatenate([
            np.stack([cells[:, 0], cells[:, 1], centre_x, centre_y], axis=1),
            np.stack([centre_x, cells[:, 1], cells[:, 2], centre_y], axis=1),
            np.stack([cells[:, 0], centre_y, centre_x, cells[:, 3]], axis=1),
            np.stack([centre_x, centre_y, cells[:, 2], cells[:, 3]], axis=1),
        ])
    raise LayoutError("LU.b search did not settle within its cell and level budget")


def lu_b(layout, top):
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    gate = region(layout, top, GATPOLY)
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell - gate
    areas = boxes(nplus, layout.dbu, "N+ Activ")
    reach, where = farthest_point(areas, boxes(ties, layout.dbu, "substrate ties"), layout.dbu)
    return reach, where, nplus.area() * layout.dbu ** 2


def run_along(piece, other):
    """Length of a piece of edge that the other edge faces, measured along the piece."""
    direction = db.DVector(piece.d()) / piece.length()
    start = 0.0
    end = piece.length()
    along = sorted((db.DVector(point - piece.p1).sprod(direction) for point in (other.p1, other.p2)))
    return max(0.0, min(end, along[1]) - max(start, along[0]))


def wide_spacing(layout, top, layers, width, run, space):
    """Worst margin (space found less space needed) beside lines wider than width over a run above run.

    Pairs are searched up to 1 um (or one more space, if larger) beyond the rule, and a layer with no
    pair in that window reports that window as its margin.
    """
    dbu = layout.dbu
    window = int(round((space + max(space, 1.0)) / dbu))
    half = int(round(width / 2 / dbu))
    worst, where, pairs = None, None, 0
    for layer in layers:
        metal = region(layout, top, layer)
        if metal.is_empty():
            continue
        wide_edges = metal.sized(-half).sized(half).edges() & metal.edges()
        if wide_edges.is_empty():
            continue
        for pair in metal.space_check(window, False, db.Metrics.Projection).each():
            longest = 0
            for piece_of, facing in ((pair.first, pair.second), (pair.second, pair.first)):
                for piece in (db.Edges([piece_of]) & wide_edges).each():
                    longest = max(longest, run_along(piece, facing))
            if longest * dbu <= run:
                continue
            pairs += 1
            margin = pair.distance() * dbu - space
            if worst is None or margin < worst:
                worst, where = margin, pair.bbox().center().to_dtype(dbu)
    if worst is None:
        worst = max(space, 1.0)
    return worst, where, pairs


def measure(path):
    layout, top = load(path)
    figures = []
    failures = []
    reach, where, area = lu_b(layout, top)
    figures.append(("lu_b_nplus_um2", area))
    figures.append(("lu_b_worst_um", reach))
    if reach > LU_B_REACH_UM:
        failures.append(f"LU.b: N+ Activ at ({where[0]:.3f}, {where[1]:.3f}) is {reach:.3f} um from the "
                        f"nearest substrate tie, limit {LU_B_REACH_UM:g} um")
    for name, layers, width, run, space in SPACING_RULES:
        margin, where, pairs = wide_spacing(layout, top, layers, width, run, space)
        figures.append((f"{name}_pairs", pairs))
        figures.append((f"{name}_margin_um", margin))
        if margin < 0:
            failures.append(f"{name}: space {space + margin:.3f} um at ({where.x:.3f}, {where.y:.3f}), "
                            f"needs {space:g} um beside lines wider than {width:g} um over a run above {run:g} um")
    return figures, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    try:
        figures, failures = measure(args.gds)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2
    for name, value in figures:
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    for failure in failures:
        print(f"layout_rules: violation, {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
