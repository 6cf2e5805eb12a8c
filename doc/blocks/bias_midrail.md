# Bias and mid-rail blocks

## Bias

The bench sinks a PTAT reference current from `iref` (1 uA at 37 C). A PMOS unit (w=30u l=2u) under a cascode unit (w=30u l=1u) carries it, with the gate of the unit tied to the cascode drain. This wide-swing diode holds the reference unit at the same Vsd as the cascoded PMOS sources of the channel, and a vbp unit under a vbpc cascode carries `iref` to within 1e-4. A short rhigh link joins the diode node to the `vbp` line and carries no DC current.

Three more branches complete the block:

- A vbp unit without a cascode feeds an NMOS diode. Because this branch conducts whatever `vbpc` is, the block has no zero-current operating point and needs no start-up circuit.
- An NMOS unit mirrored from that diode pulls the `vbpc` branch: a 106 kOhm rhigh from vdd, then a narrow PMOS diode (w=2.5u l=2u) that sets `vbpc`. The resistor drop rises with the wcs sheet and the diode drop rises with temperature and the ff process, so the unit Vsd stays near 0.17 V at all three locked corners.
- A vbp unit under a vbpc cascode feeds the NMOS diode that sets `vbn`. The cascode keeps `vbn` flat over supply.

We chose an NMOS unit of w=5u l=8u in place of w=5u l=4u. At a 0.3 V drain the l=4u unit carried 3.5 % (tt) to 5.9 % (ff) more than at its diode voltage, because of drain-induced barrier lowering. The l=8u unit carries 1.4 % and 2.7 % more.

| port | role | unit device it biases |
|---|---|---|
| iref | reference current, sunk by the bench | |
| vbp | PMOS source gate | sg13_lv_pmos w=30u l=2u ng=1, source at vdd, 1 uA |
| vbpc | PMOS cascode gate | sg13_lv_pmos w=30u l=1u ng=1 under a vbp unit |
| vbn | NMOS sink gate | sg13_lv_nmos w=5u l=8u ng=1, source at vss, 1 uA at the diode voltage |
| vdd, vss | supply | |

The cascoded vbp unit keeps 99 % of its current up to a drain voltage of about vdd - 0.14 V (0.95 V at ss). Every bias line carries a 5 fF wire estimate.

## Mid-rail

Two rhigh resistors of 600 kOhm divide vdd, and a 1.5 pF cap_cmim filters the tap. A single-stage follower drives `vref` from the tap. It contains an NMOS pair (w=10u l=32u), a PMOS mirror load (w=3u l=14u) and a vbn unit as the 1 uA tail. We used an NMOS pair because a PMOS pair at 0.54 V (vdd/2 at 1.08 V) leaves no room for its tail.

The systematic offset of this follower comes from the drain voltages of the pair. The diode-side drain sits at vdd minus the mirror Vsg while the output drain sits at `vref`, so the mirror is sized for a Vsg near vdd/2 (0.57 V at tt). The drains then differ by at most 0.13 V, and the long pair keeps the resulting offset within 2.4 mV. In the sizing runs a wider mirror (w=6u l=16u with a w=10u l=24u pair) gave 3.4 mV at ff, and a narrower one (w=3u l=30u) gave -28 mV at ss and 70 C.

A 3 pF cap_cmim at the follower output sets the dominant pole. We assume 2 pF outside the block (the feedback capacitors of the input network and wiring) and a 5 fF wire estimate. `vref` carries no DC load.

The follower is its own subcircuit, `krespike_midrail_follower in fb out vbn vdd vss`, so that the loop bench can open its loop. The inverting input `fb` is tied to `out` inside `krespike_midrail`. The 3 pF load capacitor is part of the follower subcircuit, which keeps it in the loop bench.

| port | role |
|---|---|
| vref | mid-rail output, about vdd/2 |
| vbn | tail bias from krespike_bias |
| vdd, vss | supply |

## Operating point

All figures below are schematic simulations with the kit models and the wire estimates, run through the project runner with the header of each corner.

| figure | tt_1v20_37C | ss_1v08_0C | ff_1v32_70C | deck |
|---|---|---|---|---|
| iref (uA) | 1.000 | 0.881 | 1.106 | benches/blocks/bias_check.sp |
| vbp (V) | 0.799 | 0.610 | 0.989 | benches/blocks/bias_check.sp |
| vbpc (V) | 0.580 | 0.396 | 0.779 | benches/blocks/bias_check.sp |
| vbn (V) | 0.263 | 0.305 | 0.223 | benches/blocks/bias_check.sp |
| vbp unit Vsd (V) | 0.177 | 0.172 | 0.172 | benches/blocks/bias_check.sp |
| vbp unit Vsd, vdd 1.08 to 1.32 V (V) | 0.172 to 0.183 | 0.172 to 0.186 | 0.163 to 0.172 | benches/blocks/bias_check.sp |
| cascoded vbp unit / iref, 0.5 V drain | 1.0000 | 1.0000 | 1.0001 | benches/blocks/bias_check.sp |
| vbn unit / iref, 0.3 V drain | 1.014 | 0.998 | 1.027 | benches/blocks/bias_check.sp |
| PMOS compliance (V) | 1.057 | 0.947 | 1.169 | benches/blocks/bias_check.sp |
| bias supply, iref included (uA) | 4.17 | 3.62 | 4.68 | benches/blocks/bias_check.sp |
| vref (V) | 0.6004 | 0.5388 | 0.6621 | benches/blocks/midrail_check.sp |
| mid-rail supply, divider and follower (uA) | 2.00 | 1.51 | 2.73 | benches/blocks/midrail_check.sp |

Both unit ratios hold to within 1e-4 over the supply sweep from 1.08 to 1.32 V at each corner.

## Results

| figure | target | tt_1v20_37C | ss_1v08_0C | ff_1v32_70C | deck |
|---|---|---|---|---|---|
| follower phase margin (deg) | at least 55 | 72.8 | 74.5 | 71.8 | benches/follower_loop.sp |
| unity-gain frequency (kHz) | | 180 | 167 | 196 | benches/follower_loop.sp |
| DC loop gain (dB) | | 34.8 | 35.5 | 34.1 | benches/follower_loop.sp |
| vref - vdd/2 (mV) | within 5 | +0.42 | -1.17 | +2.14 | benches/blocks/midrail_check.sp |
| follower offset, vref - tap (mV) | | +0.43 | -1.17 | +2.18 | benches/blocks/midrail_check.sp |
| vref noise, 50 Hz to 5 kHz (uVrms) | under 100 | 10.5 | 10.1 | 10.7 | benches/blocks/midrail_check.sp |
| bias supply (uA) | at most 5 at tt | 4.17 | | | benches/blocks/bias_check.sp |
| mid-rail supply (uA) | at most 3 at tt | 2.00 | | | benches/blocks/midrail_check.sp |

The sign-off tool gave the same phase margin for benches/follower_loop.sp at tt_1v20_37C (72.84 deg, schematic).

The loop bench opens the loop between the follower output and the gate of the inverting input. It combines a voltage and a current injection (Middlebrook) because the large pair gate is not a light load on the output at the crossing. The voltage injection alone reads about 9 degrees high (81.8 deg at tt). The bench keeps the divider and tap filter at the non-inverting input, since the pair couples the tail node into that high-impedance node. An ideal source there reads 79.4 deg at tt. Every meas result starts at a value that the deck rejects, and the deck exits with an error and prints no `phase_margin_deg` when a crossing is missing.

## Crossings and reference tolerance

These rows are schematic runs of the same decks. The iref rows scale the reference current through `iref_scale`. For the loop bench they use a copy of the deck with the same parameter.

| case | vbp unit Vsd (V) | vref - vdd/2 (mV) | vref noise (uVrms) | phase margin (deg) |
|---|---|---|---|---|
| ss, 1.08 V, 70 C, wcs | 0.209 | -1.82 | 11.7 | 74.3 |
| ff, 1.08 V, 0 C, bcs | 0.130 | +0.40 | 9.1 | 71.7 |
| tt_1v20_37C, iref x0.9 | 0.164 | +0.64 | 10.6 | 73.2 |
| ss_1v08_0C, iref x0.9 | 0.157 | -0.98 | 10.2 | 74.7 |
| ff_1v32_70C, iref x0.9 | 0.160 | +2.39 | 10.8 | 72.3 |
| tt_1v20_37C, iref x1.1 | 0.191 | +0.21 | 10.4 | 72.5 |
| ss_1v08_0C, iref x1.1 | 0.186 | -1.35 | 10.1 | 74.3 |
| ff_1v32_70C, iref x1.1 | 0.184 | +1.90 | 10.7 | 71.4 |

The unit Vsd leaves the 0.15 to 0.2 V window at the two crossings, where the resistor and the diode drift the same way. At ff, 0 C and 1.08 V it is 0.130 V, still more than five thermal voltages. With 0.5 pF outside the block in place of 2 pF, the phase margin is 68.0 deg or more at the five corners above (schematic, copy of benches/follower_loop.sp).

## Simulation notes

- ngspice reaches the operating point of both check decks and of the loop bench directly or through its default dynamic gmin stepping, at every corner and reference scale above, with and without `reltol=1e-4`. It never falls back to a transient.
- A cascoded PMOS diode fed from an ideal current sink does not converge with spice3 gmin or source stepping (the `gminsteps` and `srcsteps` options), even with nothing else in the deck. The reference current is a B-source, which source stepping does not scale.
- The kit resistor model prints vmax warnings in some of these runs. They come from the operating point search, because a static run of the same resistors at up to 30 V prints none.
