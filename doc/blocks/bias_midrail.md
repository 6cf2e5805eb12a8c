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

Two rhigh resistors of 600 kOhm divide vdd, and a 1.5 pF cap_cmim filters the tap. A two-stage follower drives `vref` from the tap. Its first stage is an NMOS pair (w=10u l=32u) with a PMOS mirror load (w=3u l=14u) and a quarter vbn unit (w=5u l=32u) as its 0.25 uA tail. We used an NMOS pair because a PMOS pair at 0.54 V (vdd/2 at 1.08 V) leaves no room for its tail. The second stage is a PMOS common source (w=8u l=1u ng=2) with four vbn units (4 uA) as its sink, and a 25 pF cap_cmim Miller capacitor from the first stage's output to vref. The output stage inverts, so the loop closes on the mirror diode's side of the pair.

The first cut was a single stage with a 1 uA tail and a 3 pF load capacitor. Its output resistance, 1/gm of its pair, was 117 kOhm, and in the array every site's tone reached every other site through vref (doc/failures/shared_vref_crosstalk.md). The second stage divides 1/gm6 by the loop gain. The same block holds the array's line reset level vline with 160 pF of decoupling, so its loop is held with 2 pF (one channel), 45 pF (the array's vref) and 162 pF (the line rail), and in the whole array with every site's settle gates held (array_follower_loop).

## Foot follower

Each site's tap divider returns (out - vfoot) / 10 MOhm, about 10 nA at a 0.1 V tone, into its own rail `vfoot` and not into vref. While the settle gates tie every inp to vref, each OTA amplifies vref's motion, so the same return into vref closes a second loop around the vref follower (doc/failures/follower_settle_loop.md). `krespike_foot_follower in fb out vbn vdd vss` drives vfoot from vref, one a channel and one for the array. It has the vref follower's pair, tail and mirror, a PMOS output stage (w=1.5u l=1u) on one vbn unit (1 uA) and a 5 pF cap_cmim Miller capacitor. The output stage runs at the mirror's Vsg, which keeps vfoot within 0.25 mV of vref. vfoot's offset reaches out nine times over. Its own motion reaches inn only through the pseudo-resistors and the settle path, both held by Cin, so its loop gain of 38 dB, set by the eight feet's 125 kOhm, is enough.

The systematic offset of this follower comes from the drain voltages of the pair. The mirror is sized for a Vsg near vdd/2 (0.57 V at tt), so that both pair drains sit near `vref`, and the long pair keeps the resulting offset within 0.5 mV. In the sizing runs of the first cut a wider mirror (w=6u l=16u with a w=10u l=24u pair) gave 3.4 mV at ff, and a narrower one (w=3u l=30u) gave -28 mV at ss and 70 C.

The follower is its own subcircuit, `krespike_midrail_follower in fb out vbn vdd vss`, so that the loop bench can open its loop. The inverting input `fb` is tied to `out` inside `krespike_midrail`. `vref` carries no DC load, and a 5 fF wire estimate.

| port | role |
|---|---|
| vref | mid-rail output, about vdd/2 |
| vbn | tail bias from krespike_bias |
| vdd, vss | supply |

The foot follower's ports are `in` (vref), `fb` and `out` (both vfoot in use), `vbn`, `vdd` and `vss`.

## Operating point

All figures below are schematic simulations with the kit models and the wire estimates, run through the project runner with the header of each corner. The bias rows are from the first cut's runs, whose bias block is unchanged. The mid-rail rows are from `python3 -m krespike.bench blocks/midrail_check --corner C` on the two-stage follower at commit e4fc2cf, and the foot follower's from the same deck at commit da7e767.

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
| vref (V) | 0.6004 | 0.5405 | 0.6602 | benches/blocks/midrail_check.sp |
| mid-rail supply, divider and follower (uA) | 5.76 | 4.82 | 6.89 | benches/blocks/midrail_check.sp |
| foot follower supply (uA) | 1.46 | 1.31 | 1.60 | benches/blocks/midrail_check.sp |

Both unit ratios hold to within 1e-4 over the supply sweep from 1.08 to 1.32 V at each corner.

## Results

| figure | target | tt_1v20_37C | ss_1v08_0C | ff_1v32_70C | deck |
|---|---|---|---|---|---|
| follower phase margin, 2 pF (deg) | at least 55 | 83.0 | 82.2 | 83.4 | benches/follower_loop.sp |
| follower phase margin, 45 pF (deg) | at least 55 | 77.5 | 76.5 | 77.9 | benches/follower_loop.sp |
| follower phase margin, 162 pF (deg) | at least 55 | 64.6 | 63.4 | 64.9 | benches/follower_loop.sp |
| unity-gain frequency, 2 pF (kHz) | | 23.0 | 23.3 | 23.6 | benches/follower_loop.sp |
| DC loop gain (dB) | | 68.7 | 68.0 | 69.4 | benches/follower_loop.sp |
| vref - vdd/2 (mV) | within 5 | +0.35 | +0.49 | +0.24 | benches/blocks/midrail_check.sp |
| follower offset, vref - tap (mV) | | +0.35 | +0.49 | +0.26 | benches/blocks/midrail_check.sp |
| foot follower offset, vfoot - vref, 1.25 MOhm of feet (mV) | | +0.10 | +0.24 | +0.01 | benches/blocks/midrail_check.sp |
| vref noise, 50 Hz to 5 kHz (uVrms) | under 100 | 12.4 | 11.6 | 13.0 | benches/blocks/midrail_check.sp |
| bias supply (uA) | at most 5 at tt | 4.17 | | | benches/blocks/bias_check.sp |
| mid-rail supply (uA) | at most 3 at tt | 5.76 | | | benches/blocks/midrail_check.sp |

The phase margins are the sign-off rows follower_phase_margin, follower_phase_margin_array and follower_phase_margin_line of `signoff run signoff/krespikeamp.toml` at commit 89fdeed. The other follower and mid-rail figures are from `python3 -m krespike.bench follower_loop --corner C` and `python3 -m krespike.bench blocks/midrail_check --corner C` at commit e4fc2cf. The datasheet gives both followers' loops in the array with settle held.

The mid-rail block misses its budget of 3 uA at tt (architecture, Budgets): the second stage's 4 uA holds vref's impedance down and carries the line resets. With the foot follower it draws 7.2 uA at tt. In the array one of each serves eight sites (0.90 uA a site).

The loop bench opens the loop between the follower output and the gate of the inverting input. It combines a voltage and a current injection (Middlebrook) because the large pair gate is not a light load on the output at the crossing. On the first cut the voltage injection alone read about 9 degrees high (81.8 deg at tt). The bench keeps the divider and tap filter at the non-inverting input, since the pair couples the tail node into that high-impedance node. An ideal source there read 79.4 deg at tt on the first cut. Every meas result starts at a value that the deck rejects, and the deck exits with an error and prints no `phase_margin_deg` when a crossing is missing.

## Crossings and reference tolerance

These rows are schematic runs of the same decks on the first cut, the one-stage follower, and its vref and phase-margin columns no longer describe the block; doc/crossings.md gives the two-stage follower at the four crossings (vref within 0.5 mV of vdd/2, phase margin 82.1 to 83.6 degrees with 2 pF). The iref rows scale the reference current through `iref_scale`. For the loop bench they use a copy of the deck with the same parameter.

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

The unit Vsd leaves the 0.15 to 0.2 V window at the two crossings, where the resistor and the diode drift the same way. At ff, 0 C and 1.08 V it is 0.130 V, still more than five thermal voltages. With 0.5 pF outside the block in place of 2 pF, the first cut's phase margin was 68.0 deg or more at the five corners above (schematic, copy of benches/follower_loop.sp).

## Simulation notes

- On the first cut, ngspice reached the operating point of both check decks and of the loop bench directly or through its default dynamic gmin stepping, at every corner and reference scale above, with and without `reltol=1e-4`, and never fell back to a transient. The two-stage follower's runs above and in doc/crossings.md passed their operating point at every corner.
- A cascoded PMOS diode fed from an ideal current sink does not converge with spice3 gmin or source stepping (the `gminsteps` and `srcsteps` options), even with nothing else in the deck. The reference current is a B-source, which source stepping does not scale.
- The kit resistor model prints vmax warnings in some of these runs. They come from the operating point search, because a static run of the same resistors at up to 30 V prints none.
