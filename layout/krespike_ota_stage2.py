import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Leaf  # noqa: E402

# FINGERS
STAGE_FINGERS = 16             # XM6, even
STAGE_W, STAGE_L = 1.0, 40.0
SOURCE_FINGERS = 2             # XM7
SOURCE_W, SOURCE_L = 30.0, 2.0
CASCODE_FINGERS = 2            # XM8
CASCODE_L = 1.0                # at XM7's width
SWITCH_W = 2.0                 # the four Cc2 switches, at the kit's 0.13 um length

# MILLER CAPACITORS
CC_SIDE = 70.1                 # Cc and Cc2, 4914 um2 each, under MIM.g's 5625 um2
CC_GAP = 4.0                   # MIM to MIM, with the d1 stack between the plates

OUTPUT = "build/layout/krespike_ota_stage2.gds"

leaf = Leaf("krespike_ota_stage2")
box, label, device, via, hbus, vbus, gate_head, gate_riser, stack = (
    leaf.box, leaf.label, leaf.device, leaf.via, leaf.hbus, leaf.vbus, leaf.gate_head, leaf.gate_riser, leaf.stack)


def switch_gate(x, edge, side):
    """Poly pad, contact and Metal1 pad on a 0.13 um gate, which is too short for gate_head's contacts."""
    centre = x + 0.405
    near, far = sorted((edge, edge + side * 0.3))
    box("GatPoly", x + 0.34, near, x + 0.47, far)
    low, high = sorted((edge + side * 0.3, edge + side * 0.6))
    box("GatPoly", centre - 0.15, low, centre + 0.15, high)
    box("Cont", centre - 0.08, low + 0.07, centre + 0.08, high - 0.07)
    box("Metal1", centre - 0.15, low, centre + 0.15, high)
    return centre, (low + high) / 2


# Every device sits under Cc on Metal1 to Metal3, so the stage takes no more than its two capacitors. d1 is
# the top plate of both, and the bottom plates on out and ccplate screen it from the wiring underneath.

# SECOND-STAGE DEVICE
# XM6 is drawn finger for finger like the core's mirror load, to which it is ratioed: 1u x 40u fingers
# stacked in y, a shorted dummy at each end and substrate ties below, between the halves and above.
stage_active = STAGE_L + 0.68
stage_x, stage_y = 2.0, 2.0
gate_x = stage_x + stage_active / 2
out_x = stage_x + stage_active + 1.0
vss_y = 1.0
d1_y = 58.0
fingers = ["M"] * (STAGE_FINGERS // 2)
order = ["T", "D"] + fingers + ["T"] + fingers + ["D", "T"]
pads, drain_low = leaf.finger_stack(stage_x, stage_y, order, STAGE_W, STAGE_L, {"M": out_x})
box("Metal1", stage_x - 1.0, vss_y, stage_x - 0.6, stage_y + 0.08)
vbus(gate_x, pads[0] - 0.3, d1_y + 0.3)

# BIAS SOURCE AND CASCODE
# XM7 and XM8 share one row in one vdd well, with a dummy at each end as the core's tail has. Sources face
# left and drains right, gates come down to the vbp and vbpc buses.
row = ([("dummy", SOURCE_L)] + [("source", SOURCE_L)] * SOURCE_FINGERS
       + [("cascode", CASCODE_L)] * CASCODE_FINGERS + [("dummy", CASCODE_L)])
row_x, row_y = 49.0, 18.0
vbp_y, vbpc_y = row_y - 1.6, row_y - 2.8
src7_y, out_row_y = row_y + 0.4 * SOURCE_W, row_y + 0.75 * SOURCE_W
vdd_y = row_y + SOURCE_W + 1.5
src7_x, out_vias = [], []
x = row_x

for kind, length in row:
    active = length + 0.68
    device("pmos", x, row_y, SOURCE_W, length, 1)
    gate_head(x, row_y, length, -1)
    if kind != "cascode":
        box("Metal1", x + 0.07, row_y + SOURCE_W, x + 0.23, vdd_y)
    if kind == "dummy":
        box("Metal1", x + 0.07, row_y - 0.48, x + active - 0.07, row_y + SOURCE_W)
    elif kind == "source":
        gate_riser(x, length, row_y, -1, vbp_y)
        via(x + active - 0.15, src7_y)
        src7_x.append(x + active - 0.15)
    else:
        gate_riser(x, length, row_y, -1, vbpc_y)
        via(x + 0.15, src7_y)
        via(x + active - 0.15, out_row_y)
        src7_x.append(x + 0.15)
        out_vias.append(x + active - 0.15)
    x += active + 0.6

row_right = x - 0.6
box("pSD", row_x - 0.18, row_y - 0.3, row_right + 0.18, row_y + SOURCE_W + 0.3)
hbus(vbp_y, row_x - 4, row_right)
hbus(vbpc_y, row_x - 4, row_right)
hbus(src7_y, src7_x[0] - 0.3, src7_x[-1] + 0.3)
hbus(out_row_y, out_x - 0.3, out_vias[-1] + 0.3)
leaf.well_ties(row_x, row_right, row_y, SOURCE_W, vdd_y)
rail_x = row_right + 1.5

# CC2 SWITCHES AND INVERTER
# The n pair (XMcc_out_n, XMcc_vss_n) and the p pair above it share three columns: out, ccplate and vss.
# Gates face outwards, so gain_high and gain_low reach their n and p gates on Metal2 loops round the block,
# gain_high on the inner one. The inverter is mirrored to put its output on the block's side, and its
# rails line up with the two rows.
switch_x, n_y = rail_x - 9.2, 5.0
p_y = n_y + 3.78
pitch = 0.81 + 0.6
between_y = n_y + SWITCH_W + 0.89
tap_x = switch_x + pitch + 1.61
inverter_x, inverter_y = switch_x + 5.6, n_y + 1.0
high_x, low_x = switch_x + 4.9, inverter_x + 2.24
inner, outer = 1.2, 2.4        # control buses from the gate edges
high_low_y, low_low_y = n_y - inner, n_y - outer
high_top_y, low_top_y = p_y + SWITCH_W + inner, p_y + SWITCH_W + outer

for level, side, gates in ((n_y, -1, ("gain_low", "gain_high")), (p_y, 1, ("gain_high", "gain_low"))):
    edge = level if side < 0 else level + SWITCH_W
    for index, gate in enumerate(gates):
        x = switch_x + index * pitch
        device("nmos" if side < 0 else "pmos", x, level, SWITCH_W, 0.13, 1)
        centre, pad_y = switch_gate(x, edge, side)
        bus_y = edge + side * (inner if gate == "gain_high" else outer)
        low, high = sorted((pad_y, bus_y + side * 0.145))
        box("Metal1", centre - 0.145, low, centre + 0.145, high)
        via(centre, bus_y)

# Shared columns between the rows
box("Metal1", switch_x + 0.07, n_y, switch_x + 0.23, p_y + SWITCH_W)
box("Metal1", switch_x + 0.58, n_y + SWITCH_W, switch_x + pitch + 0.23, p_y)
box("Metal1", switch_x + pitch + 0.58, n_y, switch_x + pitch + 0.74, p_y + SWITCH_W)

# p row well, tied on the right, with one implant over both devices
device("ntap1", tap_x, p_y, 1, SWITCH_W)
box("NWell", switch_x - 0.31, p_y - 0.31, tap_x + 1.24, p_y + SWITCH_W + 0.31)
box("pSD", switch_x - 0.18, p_y - 0.3, switch_x + pitch + 0.99, p_y + SWITCH_W + 0.3)

leaf.standard_cell("sg13g2_inv_1", inverter_x, inverter_y, mirrored=True)
via(inverter_x + 0.47, inverter_y + 2.6)
via(inverter_x + 0.97, inverter_y + 1.685)
hbus(inverter_y + 2.6, high_x - 0.3, inverter_x + 0.47)
hbus(inverter_y + 1.685, inverter_x + 0.97, low_x + 0.3)

# Control loops
hbus(high_low_y, switch_x + pitch + 0.405, high_x + 0.3)
hbus(high_top_y, switch_x + 0.405, high_x + 0.3)
vbus(high_x, high_low_y - 0.3, high_top_y + 0.3)
hbus(low_low_y, 0.0, low_x + 0.3)
hbus(low_top_y, switch_x + pitch + 0.405, low_x + 0.3)
vbus(low_x, low_low_y - 0.3, low_top_y + 0.3)

# Supplies through the inverter's rails: vss down to the bottom rail, vdd up to the XM7 and XM8 well
box("Metal1", switch_x + pitch + 0.58, inverter_y - 0.22, rail_x + 0.3, inverter_y + 0.22)
vbus(rail_x, vss_y - 0.3, inverter_y + 0.22, "Metal1")
hbus(vss_y, stage_x - 1.0, rail_x + 0.3, "Metal1")
box("Metal1", tap_x + 0.21, inverter_y + 3.56, rail_x + 0.3, inverter_y + 4.0)
vbus(rail_x, inverter_y + 3.56, row_y + 0.5, "Metal1")

# out left to XM6's drain bus, ccplate right on Metal3 to a stack under Cc2's plate
ccplate_x = CC_SIDE + CC_GAP + 3.0
middle_x = switch_x + (0.58 + pitch + 0.23) / 2
box("Metal1", switch_x - 1.145, between_y - 0.145, switch_x + 0.23, between_y + 0.145)
via(switch_x - 1.0, between_y)
hbus(between_y, out_x - 0.3, switch_x - 1.0)
stack(middle_x, between_y, "Metal1", "Metal3")
hbus(between_y, middle_x, ccplate_x, "Metal3")

# CAPACITORS
# Cc's bottom plate is out and Cc2's is ccplate. Their top plates are joined by TopMetal1 across the gap
# and come down to Metal2 there, between the two bottom plates.
leaf.capacitor(0, 0, CC_SIDE)
leaf.capacitor(CC_SIDE + CC_GAP, 0, CC_SIDE)
gap_x = CC_SIDE + CC_GAP / 2
out_cap_y = out_row_y + 9.0
vbus(out_x, drain_low["M"] - 0.3, out_cap_y + 0.3)
stack(out_x, out_cap_y, "Metal2", "Metal5")
stack(ccplate_x, between_y, "Metal3", "Metal5")
hbus(d1_y, gate_x - 0.3, gap_x)
stack(gap_x, d1_y, "Metal2", "TopMetal1")
box("TopMetal1", CC_SIDE - 1.0, d1_y - 1.05, CC_SIDE + CC_GAP + 1.0, d1_y + 1.05)

# PORT LABELS
label("d1", "Metal2.text", gap_x - 5.0, d1_y)
label("out", "Metal2.text", out_x, out_cap_y - 2.0)
label("vbp", "Metal2.text", row_x - 3.5, vbp_y)
label("vbpc", "Metal2.text", row_x - 3.5, vbpc_y)
label("gain_low", "Metal2.text", 0.5, low_low_y)
label("vdd", "Metal1.text", row_x, vdd_y)
label("vss", "Metal1.text", stage_x, vss_y)
label("src7", "Metal2.text", src7_x[0], src7_y)
label("gain_high", "Metal2.text", high_x, n_y + 1.0)
label("ccplate", "Metal3.text", ccplate_x - 2.0, between_y)

leaf.write(OUTPUT)
