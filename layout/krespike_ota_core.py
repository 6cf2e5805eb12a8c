import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Leaf  # noqa: E402

# FINGERS
PAIR_FINGERS = 16              # per side, even
PAIR_W, PAIR_L = 12.5, 3.0
MIRROR_FINGERS = 8             # per side, even
MIRROR_W, MIRROR_L = 1.0, 40.0
TAIL_FINGERS = 2
TAIL_W, TAIL_L = 30.0, 2.0

OUTPUT = "build/layout/krespike_ota_core.gds"

leaf = Leaf("krespike_ota_core")
box, label, device, via, hbus, vbus, gate_head = (
    leaf.box, leaf.label, leaf.device, leaf.via, leaf.hbus, leaf.vbus, leaf.gate_head)
gate_riser, well_ties, finger_stack = leaf.gate_riser, leaf.well_ties, leaf.finger_stack


def centroid_order(per_side):
    half = ["ABBA"[index % 4] for index in range(per_side)]
    return half + half[::-1]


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
    gate_riser(x, TAIL_L, tail_y, -1, vbp_y)
    via(x + tail_active - 0.15, tail_y + TAIL_W / 2)

box("pSD", tail_x - 0.18, tail_y - 0.3, tail_right + 0.18, tail_y + TAIL_W + 0.3)
hbus(vbp_y, tail_x - 4, tail_right)
hbus(tail_y + TAIL_W / 2, tail_x, tail_cs_x + 0.3)
vbus(tail_cs_x, tail_y + TAIL_W / 2 - 0.3, cs_y + 0.3)
via(tail_cs_x, cs_y)

# Tail well on vdd, tied above and at both sides
well_ties(tail_x, tail_right, tail_y, TAIL_W, vdd_y)

# MIRROR LOAD
# Horizontal fingers stacked in y with substrate ties below, between the halves and above.
# A is XM4 (diode, d2), B is XM3 (d1). Sources face left to vss, drains right, gates up to one bar.
mirror_active = MIRROR_L + 0.68
mirror_x, mirror_y = pair_right - mirror_active, -50.0
gate_x = mirror_x + mirror_active / 2
half = centroid_order(MIRROR_FINGERS)[:MIRROR_FINGERS]
stack = ["T", "D"] + half + ["T"] + half[::-1] + ["D", "T"]
pads, drain_low = finger_stack(mirror_x, mirror_y, stack, MIRROR_W, MIRROR_L, {"A": d2_x, "B": d1_x})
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

leaf.write(OUTPUT)
