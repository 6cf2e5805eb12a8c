import os

import pya

# FINGERS
PAIR_FINGERS = 16              # per side, even
PAIR_W, PAIR_L = 12.5, 3.0
MIRROR_FINGERS = 8             # per side, even
MIRROR_W, MIRROR_L = 1.0, 40.0
TAIL_FINGERS = 2
TAIL_W, TAIL_L = 30.0, 2.0

OUTPUT = "build/layout/krespike_ota_core.gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "NWell": (31, 0), "pSD": (14, 0), "Metal1.text": (8, 25), "Metal2.text": (10, 25),
}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("krespike_ota_core")


def box(name, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[name])).insert(pya.DBox(x1, y1, x2, y2))


def label(name, layer_name, x, y):
    top.shapes(layout.layer(*LAYERS[layer_name])).insert(pya.DText(name, x, y))


def device(kind, x, y, width, length, fingers=None):
    params = {"w": f"{width:g}u", "l": f"{length:g}u"}
    if fingers:
        params["ng"] = str(fingers)
    cell = layout.create_cell(kind, "SG13_dev", params)
    # KLayout goes on after a PCell error, with an empty or partial cell in its place.
    if cell is None or pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Activ"]))).is_empty():
        raise RuntimeError(f"PCell {kind} {params} was not drawn")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def via(x, y):
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box("Metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def hbus(y, x1, x2, layer_name="Metal2"):
    box(layer_name, x1, y - 0.3, x2, y + 0.3)


def vbus(x, y1, y2, layer_name="Metal2"):
    box(layer_name, x - 0.3, y1, x + 0.3, y2)


def centroid_order(per_side):
    half = ["ABBA"[index % 4] for index in range(per_side)]
    return half + half[::-1]


def gate_head(x, edge, length, side):
    """Poly, contacts and a Metal1 pad across a vertical finger's gate, above (side 1) or below (-1)."""
    count = int((length - 0.40) / 0.36 + 1e-6) + 1
    start = x + 0.34 + round((length - (count - 1) * 0.36 - 0.16) / 2 / 0.005) * 0.005
    near, far = sorted((edge, edge + side * 0.64))
    box("GatPoly", x + 0.34, near, x + 0.34 + length, far)
    for index in range(count):
        left = start + index * 0.36
        low, high = sorted((edge + side * 0.26, edge + side * 0.42))
        box("Cont", left, low, left + 0.16, high)
    low, high = sorted((edge + side * 0.20, edge + side * 0.48))
    box("Metal1", start - 0.05, low, start + (count - 1) * 0.36 + 0.21, high)


# INPUT PAIR
# A is XM1 (inp, d1), B is XM2 (inn, d2). Sources face left, drains right, gates up.
pair_active = PAIR_L + 0.68
pair_pitch = pair_active + 0.6
pair_order = ["D"] + centroid_order(PAIR_FINGERS) + ["D"]
pair_right = (len(pair_order) - 1) * pair_pitch + pair_active
inp_y, inn_y = PAIR_W + 1.4, PAIR_W + 2.6
d2_y, d1_y = 0.4 * PAIR_W, 0.7 * PAIR_W
d2_x, d1_x = pair_right + 1.2, pair_right + 2.4
cs_y = -1.5

for index, kind in enumerate(pair_order):
    x = index * pair_pitch
    device("pmos", x, 0, PAIR_W, PAIR_L, 1)
    gate_head(x, PAIR_W, PAIR_L, 1)
    box("Metal1", x + 0.07, cs_y, x + 0.23, 0)
    drain_x = x + pair_active - 0.15
    if kind == "D":
        box("Metal1", x + 0.07, 0, x + pair_active - 0.07, PAIR_W + 0.48)
        continue
    gate_y = inp_y if kind == "A" else inn_y
    box("Metal1", x + 0.34 + PAIR_L / 2 - 0.145, PAIR_W + 0.2, x + 0.34 + PAIR_L / 2 + 0.145, gate_y + 0.145)
    via(x + 0.34 + PAIR_L / 2, gate_y)
    via(drain_x, d1_y if kind == "A" else d2_y)

# One implant over the row, because the PCells' own pSD edges end 0.24 um apart and pSD.b needs 0.31.
box("pSD", -0.18, -0.3, pair_right + 0.18, PAIR_W + 0.3)
hbus(inp_y, -3, pair_right)
hbus(inn_y, -3, pair_right)
hbus(d2_y, 0, d2_x + 0.3)
hbus(d1_y, 0, d1_x + 0.3)

# Pair well on cs, tied along the whole row
device("ntap1", 0, cs_y - 0.5, pair_right, 1)
hbus(cs_y, 0, pair_right, "Metal1")
box("NWell", -0.6, cs_y - 1.1, pair_right + 0.6, PAIR_W + 0.4)

# TAIL
# Sources face left to the vdd tie above, drains right to cs, gates down to vbp.
tail_active = TAIL_L + 0.68
tail_pitch = tail_active + 0.6
tail_x, tail_y = 3.0, -41.0
tail_right = tail_x + (TAIL_FINGERS + 1) * tail_pitch + tail_active
vdd_y = tail_y + TAIL_W + 1.5
vbp_y = tail_y - 1.6
tail_cs_x = tail_right + 3.4

for index in range(TAIL_FINGERS + 2):
    x = tail_x + index * tail_pitch
    device("pmos", x, tail_y, TAIL_W, TAIL_L, 1)
    gate_head(x, tail_y, TAIL_L, -1)
    box("Metal1", x + 0.07, tail_y + TAIL_W, x + 0.23, vdd_y)
    if index in (0, TAIL_FINGERS + 1):
        box("Metal1", x + 0.07, tail_y - 0.48, x + tail_active - 0.07, tail_y + TAIL_W)
        continue
    box("Metal1", x + 0.34 + TAIL_L / 2 - 0.145, vbp_y - 0.145, x + 0.34 + TAIL_L / 2 + 0.145, tail_y - 0.2)
    via(x + 0.34 + TAIL_L / 2, vbp_y)
    via(x + tail_active - 0.15, tail_y + TAIL_W / 2)

box("pSD", tail_x - 0.18, tail_y - 0.3, tail_right + 0.18, tail_y + TAIL_W + 0.3)
hbus(vbp_y, tail_x - 4, tail_right)
hbus(tail_y + TAIL_W / 2, tail_x, tail_cs_x + 0.3)
vbus(tail_cs_x, tail_y + TAIL_W / 2 - 0.3, cs_y + 0.3)
via(tail_cs_x, cs_y)

# Tail well on vdd, tied above and at both sides
# The side ties stop 2 um short of the top one, because their buried n layers must be 1.5 um apart or merged.
device("ntap1", tail_x - 2, vdd_y - 0.5, tail_right - tail_x + 4, 1)
device("ntap1", tail_x - 2, tail_y, 1, TAIL_W - 1)
device("ntap1", tail_right + 1, tail_y, 1, TAIL_W - 1)
hbus(vdd_y, tail_x - 1.92, tail_right + 1.92, "Metal1")
box("Metal1", tail_x - 1.92, tail_y + 0.08, tail_x - 1.08, vdd_y)
box("Metal1", tail_right + 1.08, tail_y + 0.08, tail_right + 1.92, vdd_y)
box("NWell", tail_x - 2.6, tail_y - 0.4, tail_right + 2.6, vdd_y + 1.1)

# MIRROR LOAD
# Horizontal fingers stacked in y with substrate ties below, between the halves and above.
# A is XM4 (diode, d2), B is XM3 (d1). Sources face left to vss, drains right, gates up to one bar.
mirror_active = MIRROR_L + 0.68
mirror_x, mirror_y = pair_right - mirror_active, -50.0
gate_x = mirror_x + mirror_active / 2
half = centroid_order(MIRROR_FINGERS)[:MIRROR_FINGERS]
stack = ["T", "D"] + half + ["T"] + half[::-1] + ["D", "T"]
y = mirror_y
pads = []
drain_low = {}

for kind in stack:
    if kind == "T":
        device("ptap1", mirror_x, y, mirror_active, 0.6)
        box("Metal1", mirror_x - 1.0, y + 0.08, mirror_x + mirror_active - 0.08, y + 0.52)
        top_tie = y
        y += 1.6
        continue
    device("nmos", mirror_x, y, MIRROR_W, MIRROR_L, 1)
    box("GatPoly", gate_x - 0.3, y + MIRROR_W, gate_x + 0.3, y + MIRROR_W + 0.44)
    box("Cont", gate_x - 0.08, y + MIRROR_W + 0.14, gate_x + 0.08, y + MIRROR_W + 0.3)
    box("Metal1", gate_x - 0.16, y + MIRROR_W + 0.075, gate_x + 0.16, y + MIRROR_W + 0.365)
    box("Metal1", mirror_x - 0.6, y, mirror_x + 0.23, y + MIRROR_W)
    if kind == "D":
        box("Metal1", mirror_x + 0.07, y, mirror_x + mirror_active - 0.07, y + MIRROR_W + 0.365)
    else:
        drain_x = d2_x if kind == "A" else d1_x
        box("Metal1", mirror_x + mirror_active - 0.23, y + 0.355, drain_x + 0.145, y + 0.645)
        via(drain_x, y + 0.5)
        drain_low.setdefault(kind, y + 0.5)
        via(gate_x, y + MIRROR_W + 0.22)
        pads.append(y + MIRROR_W + 0.22)
    y += 2.2

box("Metal1", mirror_x - 1.0, mirror_y + 0.08, mirror_x - 0.6, top_tie + 0.52)
vbus(gate_x, pads[0] - 0.3, pads[-1] + 0.3)
hbus(pads[-1], gate_x - 0.3, d2_x + 0.3)
vbus(d2_x, drain_low["A"] - 0.3, d2_y + 0.3)
vbus(d1_x, drain_low["B"] - 0.3, d1_y + 0.3)

# PORT LABELS
label("inp", "Metal2.text", -2.5, inp_y)
label("inn", "Metal2.text", -2.5, inn_y)
label("d1", "Metal2.text", d1_x, d1_y - 1)
label("d2", "Metal2.text", d2_x, d2_y - 1)
label("vbp", "Metal2.text", tail_x - 3.5, vbp_y)
label("cs", "Metal1.text", 1, cs_y)
label("vdd", "Metal1.text", tail_x, vdd_y)
label("vss", "Metal1.text", mirror_x - 0.8, mirror_y + 5)

# OUTPUT
# Written under a temporary name first, so a failed run leaves no partial GDS behind.
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
partial = OUTPUT.replace(".gds", ".part.gds")
layout.write(partial)
os.replace(partial, OUTPUT)
print(f"wrote {OUTPUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
