# OTA layout

Both leaves of the OTA are drawn from the kit's PCells by short KLayout scripts in layout/. The first
stage (krespike_ota_core: tail, input pair and mirror load) is drawn by `layout/krespike_ota_core.py`,
and the second stage with Cc, Cc2 and the Cc2 switches (krespike_ota_stage2) by
`layout/krespike_ota_stage2.py`. krespike_ota only joins the two at d1 and is not drawn. Both scripts
take their helpers from `layout/drawing.py`: PCell placement with the empty-cell check, vias and buses,
gate heads, the stacked NMOS fingers of the mirror and the tied n-well of a PMOS row. XM6 and the mirror,
and XM7 and the tail, are therefore drawn by the same code.

Every finger is its own single-gate device, so the finger order is set by the script, and the wiring is
straight Metal1 and Metal2 straps placed by hand. Finger counts and sizes are constants at the top of
each script, so a change of the tail (from 4 to 2 fingers of 30u x 2u when the tail current went to
2 uA) is one edit there and one in circuits/krespike_ota_core.sp. The pair went from 20 fingers of
12.5u x 4u to 32 fingers of 12.5u x 3u the same way (doc/sizing.md).

## Core

![layout of krespike_ota_core](plots/krespike_ota_core_layout.png)

### Floorplan

The cell is 150.6 x 65.4 um. The pair lies in one row along the top, the tail sits below it on the left
and the mirror below it on the right, next to the drain straps that come down the right-hand side.

- Input pair: 32 fingers of 12.5u x 3u in one row, with one dummy at each end. With A for XM1 (inp, d1)
  and B for XM2 (inn, d2) the order is D ABBAABBAABBAABBA ABBAABBAABBAABBA D. The row is mirror-symmetric, so both
  devices have their centroid at the middle. Sources face left and drains right on every finger.
- Mirror load: 16 fingers of 1u x 40u, stacked in y with the gates running along x. With A for XM4
  (diode, d2) and B for XM3 (d1), the stack from the bottom is tie, D, ABBAABBA, tie, ABBAABBA, D, tie.
  All 16 gates are joined by one Metal2 bar in the middle of the fingers, which is strapped to d2 at the
  top.
- Tail: 2 fingers of 30u x 2u with one dummy at each end, gates down to the vbp strap.
- Dummies have gate, source and drain shorted on Metal1 to their row's source net (cs for the pair, vss
  for the mirror, vdd for the tail), so the extraction drops them.

### Wells and ties

- The pair has its own n-well, tied to cs by an ntap strip under the whole row. The pair's sources run
  down to it, so this strip is also the cs strap.
- The tail's n-well is on vdd, with ntap strips above the fingers and at both sides, so no part of the
  30 um fingers is more than about 11 um from a well tie. The two wells are 5.8 um apart.
- The mirror is the only N+ outside a well. Substrate ties (ptap) run the full finger length below,
  between the two halves and above the stack, and join the vss strap on the left. The worst LU.b distance
  is 10.4 um against the 20 um of the rule.

### Ports

Every port is labelled on metal in the top cell, and so are the inner nets cs and d2 for benches.

| net | layer | strap |
|---|---|---|
| inp, inn | Metal2 | horizontal buses above the pair row |
| d1 | Metal2 | outer vertical on the right, to the XM3 drains |
| d2 | Metal2 | inner vertical on the right, to the XM4 drains and the mirror gates |
| vbp | Metal2 | bus under the tail |
| vdd | Metal1 | tail well tie |
| vss | Metal1 | strap left of the mirror, joined to the substrate ties |
| cs | Metal1 | pair well tie, reached by the tail drains through a Metal2 riser |

### Sign-off row

signoff/krespike_ota_core.toml holds one row on the core alone (benches/core/gm.sp). The core is biased by
the bench reference current into one 30u x 2u PMOS unit for vbp, so the tail carries 2 uA at 37 C. The
inputs sit at mid-rail, d1 is held at the level of d2, and the current into that source per volt of
differential input is gm1. The channel's upper corner is f_H = beta gm1 / (2 pi Cc), and the channel
gives 6.28 kHz at tt with a gm1 of 27.3 uS. Scaling gm1 with f_H over the 5 to 8 kHz band gives 21.7 to
34.8 uS, so the row holds gm1 between 22 and 34 uS.

### Results

Each figure below is from the extracted layout.

| figure | value | command |
|---|---|---|
| DRC errors, kit KLayout deck | 0 | `signoff run signoff/krespike_ota_core.toml` |
| LVS | match, 5 devices and 6 ports | same run |
| area | 9855 um2 | same run |
| extracted wiring capacitance | 404 fF | same run |
| gm1 at tt / ss / ff | 29.1 / 28.8 / 29.1 uS | same run |
| planted fault pair_finger_gate_on_other_input | caught by LVS | same run |
| LU.b worst distance (lu_b_worst_um) | 10.400 um | `make rules` |
| Metal1 wide-line margin (m1_e_margin_um) | 0.520 um over 14 pairs | `make rules` |
| Metal2 to Metal5 wide-line margin (mn_e_margin_um) | 0.360 um over 2 pairs | `make rules` |
| 10 um rules and TopMetal2 | no pair in the search window | `make rules` |

The channel's own rows simulate this extracted core (signoff/krespikeamp.toml gives it its layout key),
and the datasheet compares them with the all-schematic netlist.

## Second stage

![layout of krespike_ota_stage2](plots/krespike_ota_stage2_layout.png)

### Floorplan

The cell is 145.4 x 71.3 um, the two capacitors side by side with 4 um between their MIM edges. Every
device sits under Cc and is wired on Metal1 to Metal3, so the stage is no larger than its capacitors.
Under Cc2 there is only the stack to its bottom plate.

- Cc and Cc2: one cap_cmim each, 70.1 um square (4914 um2 against the 5625 um2 of MIM.g), drawn from
  CC_SIDE at the top of the script. d1 is the top plate of both, so the bottom plates (out for Cc, ccplate
  for Cc2) lie between d1 and the wiring below. The two top plates are joined by TopMetal1 across the gap,
  where a TopVia1 and via stack bring d1 down to Metal2 between the two bottom plates.
- XM6: 16 fingers of 1u x 40u stacked in y like the core's mirror, to which it is ratioed, with a dummy at
  each end and substrate ties below, between the halves and above. Drains go right to the out bus, which
  also carries the stack to Cc's bottom plate, and the gates come up one Metal2 bar to the d1 line.
- XM7 and XM8: one row of 30u fingers, D XM7 XM7 XM8 XM8 D, in a vdd well tied above and at both sides as
  the core's tail is. The left dummy has XM7's 2u length and the right one XM8's 1u. Gates go down to the
  vbp and vbpc buses, src7 runs across the middle of the row and out across the top.
- Cc2 switches: the n pair (XMcc_out_n, XMcc_vss_n) and the p pair above it share three columns (out,
  ccplate, vss). The gates face outwards, so gain_high and gain_low reach their n and p gates on two
  Metal2 loops round the block. The kit's sg13g2_inv_1 is mirrored so that its output faces the block,
  and its rails line up with the two rows. ccplate leaves on Metal3 for the stack under Cc2.
- The worst LU.b distance is 10.4 um, in XM6 as in the core's mirror.

### Ports

Every port is labelled on metal in the top cell, and so are the inner nets src7, gain_high and ccplate.

| net | layer | strap |
|---|---|---|
| d1 | Metal2 | line from XM6's gate bar to the stack between the capacitors |
| out | Metal2 | XM6's drain bus, with Cc's bottom-plate stack |
| vbp, vbpc | Metal2 | buses under the XM7 and XM8 row |
| gain_low | Metal2 | outer control loop, out to the left edge along the bottom |
| vdd | Metal1 | tie above the XM7 and XM8 row |
| vss | Metal1 | rail along the bottom, joined to XM6's ties and the inverter |
| src7 | Metal2 | bus across the XM7 and XM8 row |
| gain_high | Metal2 | inner control loop |
| ccplate | Metal3 | line from the switch block to Cc2's stack |

### Sign-off row

signoff/krespike_ota_stage2.toml holds one row on the stage alone (benches/stage2/balance.sp). vbp and
vbpc come from the bias block at the bench reference current. One bias unit and its cascode feed a copy
of one half of the core's mirror (8u/40u as a diode), which is where d1 sits when the core is balanced,
and d1 is held at that level. out is held at mid-rail, and the current into that source is the stage's
output current, XM8's minus XM6's. A balanced stage reads a few tens of nA. A stage with one branch
missing reads about 2 uA. The row allows 400 nA either way, a fifth of the stage current, which moves d1
by about 20 mV (gm of XM6 about 21 uS) to bring it back to zero. The bench also prints XM6's gm, the
output conductance and the stage gain.

### Results

Each figure below is from the extracted layout.

| figure | value | command |
|---|---|---|
| DRC errors, kit KLayout deck with recommended rules (MIM.g and MIM.gR included) | 0 | `signoff run signoff/krespike_ota_stage2.toml` |
| LVS | match, 11 devices and 7 ports | same run |
| area | 10,367 um2 | same run |
| extracted wiring capacitance | 317 fF | same run |
| output current at tt / ss / ff | -62.0 / -40.6 / -83.8 nA | same run |
| XM6 gm, stage gain at tt / ss / ff | 20.7 / 21.1 / 20.3 uS, 39.9 / 39.6 / 40.1 dB | same run |
| planted fault cascode_drain_on_src7 | caught by LVS | same run |
| LU.b worst distance (lu_b_worst_um) | 10.400 um | `make rules` |
| Metal1 wide-line margin (m1_e_margin_um) | 0.130 um over 13 pairs | `make rules` |
| Metal2 to Metal5 wide-line margin (mn_e_margin_um) | 0.360 um over 3 pairs | `make rules` |
| 10 um rules and TopMetal2 | no pair in the search window | `make rules` |

The stage's wire estimates (170 fF on out, 160 fF on ccplate) have been removed from its schematic, which
its LVS compares against. The extraction gives out 39 fF and ccplate 45 fF to vss. d1 has 142 fF to vss,
mostly in XM6's 16 long fingers and its gate bar, as d2 has 125 fF in the core's mirror. The channel's and
the array's rows still simulate the stage from its schematic, without those loads, because with the stage
extracted the array_noise bench lost its released operating point at ff
(doc/failures/array_noise_released_point.md). With both leaves extracted, the channel at ss (`signoff sim
signoff/krespikeamp.toml ac loop --corner ss_1v08_0C -j 1`, with the stage's layout key in a copy of the
configuration) reads as follows.

| figure at ss | stage extracted | stage schematic with wire estimates |
|---|---|---|
| gain at 40 dB | 39.85 dB | 39.85 dB |
| f_H at 40 dB | 5722 Hz | 5736 Hz |
| OTA loop phase margin at 40 dB | 87.1 degrees | 87.1 degrees |

## Building

```
make layout    # build/layout/krespike_ota_core.gds and build/layout/krespike_ota_stage2.gds
make rules     # LU.b and wide-line spacing on both
make pex       # signoff extract of both, build/extracted/
signoff run signoff/krespike_ota_core.toml
signoff run signoff/krespike_ota_stage2.toml
python3 -m krespike.layout_plot build/layout/krespike_ota_core.gds doc/plots/krespike_ota_core_layout.png
python3 -m krespike.layout_plot build/layout/krespike_ota_stage2.gds doc/plots/krespike_ota_stage2_layout.png
```

`make layout` runs `klayout -zz` with KLAYOUT_PATH pointed at the kit, and stops with an error if a PCell
comes back empty, because KLayout itself carries on after a PCell error. The stage script reads the
inverter from the kit's standard-cell GDS and stops, naming the file, if it cannot. The plot draws MIM
and TopMetal1 as outlines, so that the devices under the capacitors stay visible.

## Rule script

`krespike/layout_rules.py` measures the two kit rules that the project checks by its own script, with the
layer numbers of the kit's layer map.

- LU.b takes N+ as Activ outside pSD and NWell, and a substrate tie as Activ inside pSD, outside NWell
  and not under GatPoly. The farthest N+ point from any tie is found by a branch-and-bound search over the
  N+ rectangles to 1 nm, so a worst point inside an area is found as well as one at a corner. Only
  Manhattan shapes are measured, and anything else is refused.
- A line is wide where it is strictly wider than the rule's width (an opening by half that width). For
  each pair of facing edges, the run is the part of a wide edge that the other edge faces, and the rule
  applies when that run strictly exceeds its bound. Pairs are searched up to 1 um (or one more space,
  where that is larger) beyond the rule, and a rule with no pair in that window prints the window as its
  margin.

| rule | width above | run above | space |
|---|---|---|---|
| m1_e (Metal1) | 0.30 um | 1 um | 0.22 um |
| mn_e (Metal2 to Metal5) | 0.39 um | 1 um | 0.24 um |
| m1_f, mn_f | 10 um | 10 um | 0.60 um |
| tm2_br (TopMetal2) | 5 um | 50 um | 5 um |

The script exits with 1 on a violation and with 2 on a missing, empty or unreadable GDS, naming the file
and printing no figure. tests/test_layout_rules.py writes small GDS cases at each limit and just past it,
for LU.b and for every spacing rule in width, run and space.

## Open points

- In the core, about 50 x 45 um between the tail and the mirror is empty. A later pass can move the
  mirror under the middle of the pair row once the d1 and d2 straps are rerouted.
- Neither the pair nor the mirror has a guard ring, and the fingers have no shared diffusion, so the rows
  are longer than a merged-finger layout would be.
- The stage's ports lie inside the cell under Cc, and only gain_low reaches an edge. The site tile can
  reach the others under the capacitors on Metal2 to Metal4.
- Most of the area under Cc2 and the top of Cc is empty, room for devices of the site.
- Density and antenna rules are not run on either cell, as the sign-off runs note.
