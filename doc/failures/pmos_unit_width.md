# A narrower PMOS copy of the bias unit carried twice its current

With the tail at three bias units, the replica of the servo was fed from a PMOS of w=22.5u l=2u, three
quarters of the 30u bias unit, for the current of five pair fingers. The inputs then sat 40 mV below
vref at ff, beyond the operating-point bound.

## Cause

The kit's sg13_lv_pmos does not scale with width at this bias. At the vbp of ff and 70 C a single device
of l=2u carries 1.14 uA at w=30u, 2.18 uA at w=22.5u, 2.15 uA at w=15u and 1.12 uA at w=7.5u (single
devices sharing gate and source, drain at 0.9 V, schematic). The replica ran at three times the pair's
density, so its gate current and the sinks' current were too high. The servo amplifier's tail
(w=7.5u, described as a quarter unit of 250 nA) carried about 1 uA for the same reason.

## Fix

Every PMOS that copies the bias unit is a whole number of 30u fingers. The tail is two units (2 uA), the
replica is a whole copy of one pair device fed by one unit, with whole copies of the mirror diode and of
an input sink, and the servo amplifier's tail is one unit.
