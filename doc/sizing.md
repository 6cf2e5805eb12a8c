# Input pair sizing

We size the input pair and the coupling capacitors by the closed-form noise integration of Noise
Performance Design of CMOS Preamplifier for the Active Semiconductor Neural Probe (Section II.2,
equations 12 to 14), carried over to a closed loop. `krespike/model.py` integrates each input noise
density over the two-pole, one-zero response from 50 Hz to 5 kHz and multiplies the OTA's own noise by
the noise gain (Cin + Cf + Cp) / Cin. The currents at the input nodes (gate current noise, sink shot
noise, pseudo-resistor noise) are referred to the site as i / (omega Cin).

## Device data

Every device figure comes from the single-device benches (`python3 -m krespike.devices --grid --corner
ff`, schematic, pair drain held at 0.4 V). The pair's gate current noise is taken from the simulated
gate-lead noise, not from 2 q Ig, because the source-side and drain-side gate currents partly cancel in
the net current while their noise adds. At ff that noise is up to 13 times 2 q abs(Ig). K and alpha are
fitted from the total drain noise less its white floor (doc/devices.md).

| figure (ff, 70 C) | pair, 1000 um2, L 4 um, 2 uA | load, L 20 um, W/L 0.5, 2 uA |
|---|---|---|
| K (V2 F) | 1.05e-23 | about 4e-24 |
| alpha | 1.00 | 1.00 |
| net gate current | +118 pA | |
| gate noise as 2 q I | 352 pA | |

## Sweep

`python3 -m krespike.sizing` sweeps gate area (250 to 4000 um2), length at each area (0.5 to 4 um), pair
current (1 to 3 uA per side) and Cin (40 to 100 pF) at ff and 70 C. Cf follows Cin at a ratio of 102.
The second stage, bias, vref and servo are a budget line of 1.0 uVrms. A point whose net gate current
enters the gate is not served, because the PMOS sinks can only draw current from the inputs.

![noise against gate area](plots/noise_vs_area.png)

| area (um2) | L (um) | id (uA) | Cin (pF) | Ig (pA) | gm3/gm1 | model noise (uVrms) |
|---|---|---|---|---|---|---|
| 500 | 2 | 3 | 100 | 68 | 0.35 | 5.34 |
| 500 | 2 | 2 | 100 | 44 | 0.40 | 5.38 |
| 1000 | 4 | 2 | 100 | 118 | 0.42 | 5.44 |
| 1000 | 2 | 2 | 100 | 25 | 0.39 | 5.48 |

The table and plot are from `python3 -m krespike.devices --grid --corner ff` and `python3 -m
krespike.sizing` at commit 1a06acd, after the model dropped the reference electrode's divider. When the
first cut was sized, the model still divided by a site-sized reference's Ce / (Ce + Cin) and Cf followed
Cin at 111, and the best point read 5.86 uVrms, so no point met 6 uVrms at ff with margin. Cin was held
at 100 pF then, because above that the divider cost more than 0.9 dB, until the noise margin moved it
to 140 pF ("Noise margin over the supply range"). Below 500 um2 flicker rises faster than gate noise
falls, and above 1000 um2 the gate noise dominates.

## Chosen point and transistor results

The first cut took the pair at 500 um2 and L = 4 um (w=125u l=4u ng=10) with 2 uA per side, until the last
section below moved it to 200u/3u. L = 4 um was kept in place of the
model's best L = 2 um because the grid holds the drain at 0.4 V, and the mirror holds it near 0.3 V. A
1000 um2 pair at L = 2 um draws a net -58 pA into its gate at ff with the drain at 0.3 V (single-device
sweep, schematic), which the sinks cannot serve. At L = 4 um the net current leaves the gate at every
corner for drains down to 0.2 V. Cin was 100 pF and Cf 0.90 pF, until the noise margin moved them.

The schematic .noise of the whole channel (noise bench, `signoff run signoff/krespikeamp.toml`) reads
4.87 uVrms at tt and 6.23 uVrms at ff. The ss corner has no operating point yet
(doc/failures/ss_operating_point.md).

| part at ff, 70 C (schematic noise bench) | uVrms |
|---|---|
| each input device, total | 3.66 |
| of which gate current | 2.40 |
| of which flicker | 2.41 |
| of which thermal | 1.35 |
| each sink | 2.16 |
| each mirror device | 0.95 |
| each pseudo-resistor device | 0.26 |
| whole channel | 6.23 |

The model reads lower than the transistors for two reasons. Each sink has its own gate and junction
noise (1.25 uVrms of its 2.16), which the model does not count, and the grid holds the pair's drain at
0.4 V, while the mirror holds it near 0.35 V. The model bench that compares the two is not built yet.

## Attempts at ff

The noise row is unmet at ff. Each attempt below was run on the noise bench at ff_1v32_70C with
`signoff sim signoff/krespikeamp.toml ac noise --corner ff_1v32_70C`, schematic.

| attempt | change | noise at ff (uVrms) |
|---|---|---|
| 1 | pair 1000 um2 (w=250u l=4u), mirror w=8u l=20u, Cin 100 pF | 6.59 |
| 2 | pair 500 um2 (w=125u l=4u) | 6.35 |
| 3 | mirror lengthened to l=40u (320 um2) | 6.23 |
| 4 | sinks narrowed to 0.5 um fingers, reverted | 6.25 |

The best figure is 6.23 uVrms with attempt 3, which is the design as it stands. The next step is in the
DC path of the inputs rather than in the pair. Gate current and sink noise are 40 % of the noise power
at ff, and both fall as the square of Cin, which the electrode divider caps at 100 pF.

## Noise at ff with the revised DC path

The bias-tracked pseudo-resistors replaced the antiparallel strings (doc/failures/ss_operating_point.md),
and the noise at ff was measured again while the tail and the sinks were sized. Every figure below is
the noise bench at ff_1v32_70C, `signoff sim signoff/krespikeamp.toml noise --corner ff_1v32_70C
--samples 0`, on the all-schematic netlist unless the row says extracted core.

| change | pseudo-resistor conductance per side | noise at ff (uVrms) |
|---|---|---|
| revised DC path, tail 4 uA, sinks w=8u l=10u ng=8 | 0.5 nS | 6.49 |
| sinks' wells on vdd in place of the inputs | 0.5 nS | 6.59 |
| sinks w=4u l=5u ng=4 (a quarter of the area) | 0.5 nS | 6.52 |
| sinks w=2u l=2.5u ng=2 | 0.5 nS | 6.61 |
| tail 3 uA, Cc 4.9 pF (replica source 22.5 um, see doc/failures/pmos_unit_width.md) | 0.5 nS | 6.36 |
| tail 2 uA, Cc 4.2 pF, replica a whole pair device | 0.5 nS | 6.26 |
| as above, units at twice the current for the operating point | 1 nS | 6.43 |
| the same, extracted core (`signoff run signoff/krespikeamp.toml`) | 1 nS | 6.29 |

- The sinks' own gate and junction parts did not fall with their area, and a well on vdd raised their
  gate current through the body effect, so the sinks stayed at w=8u l=10u ng=8 until the servo's
  range moved them (below).
- A lower tail current lowers the pair's Vsg and with it the source-side gate current, which falls
  faster than the thermal noise rises. At 2 uA the split at ff (all-schematic, 1 nS) is 3.79 uVrms per
  input device (flicker 2.38, gate current 2.36, thermal 1.77), 1.41 per sink, 1.27 per mirror device
  and 1.16 per pseudo-resistor unit.
- The units' conductance was doubled so that the operating point is found at every ss sample, which
  costs about 0.17 uVrms at ff.

The noise row stays unmet at ff, with 6.29 uVrms on the extracted core, and is listed in
signoff/pending. tt and ss are met.


## Attempts at ff with the model bench

With the model bench in place (`make model CORNER=ff`), the split at ff of the design above, all
schematic, was pair thermal 2.91, pair flicker 3.29, pair gate current 2.93, mirror 1.74, sinks 1.95 and
pseudo-resistor units 2.38 uVrms, which the transistor .noise matched part by part within 0.1 dB once
PSP's induced gate noise (igig) is counted with the channel's thermal noise. Earlier runs had shown that
a larger tail raises the gate current faster than it lowers the thermal noise, and the units' conductance
is held at 1 nS per side by the ss operating point. That left the pair's Vsg at fixed area, where the
model separates the two sides of the gate current: the source side Is falls with Vsg, the drain side Id
grows with the width, the pair's gate noise goes as Is + abs(Id) and the sinks carry Is - abs(Id).

Each run below is `python3 -m krespike.bench noise --corner ff` on the all-schematic netlist, with the
servo's replica resized with the pair. The last row is the sign-off netlist with the core redrawn.

| attempt | pair per side | noise at ff (uVrms) | vc at ff (V, servo range to 0.82) |
|---|---|---|---|
| design above | 125u/4u ng=10, 500 um2 | 6.43 | 0.68 |
| 5, lower Vsg at 500 um2 | 150u/3.33u ng=12 | 6.27 | 0.70 |
| 5 | 200u/2.5u ng=16 | 6.15 | 0.79 |
| 5 | 250u/2u ng=20 | no operating point within bounds | 0.88 |
| 6, area at L = 3 um | 150u/3u ng=12, 450 um2 | 6.28 | 0.71 |
| 6 | 175u/3u ng=14, 525 um2 | 6.18 | 0.72 |
| 6 | 200u/3u ng=16, 600 um2 | 6.12 | 0.74 |
| 6 | 225u/3u ng=18, 675 um2 | 6.09 | 0.76 |
| 6 | 250u/3u ng=20, 750 um2 | 6.07 | 0.81 |
| 6 | 200u/3.5u ng=16, 700 um2 | 6.16 | 0.71 |
| 7, drawn and extracted | 225u/3u ng=18 | 5.85 (extracted core) | 0.76 |
| 7, drawn and extracted | 200u/3u ng=16 | 5.91 (extracted core) | 0.74 |

- At W/L of 125 the net gate current falls under the sinks' own leakage, so the servo runs vc out of its
  range and the operating-point check fails. The floor of this lever is the sinks' own leakage.
- 250u/3u reads lowest but leaves vc 10 mV from the top of the servo's range. 225u/3u, drawn and
  extracted, met the noise row at every corner with sign-off passing, but at the crossing of ff with
  iref at 0.9 of nominal the smaller tail lowered the pair's gate current until vc stood at 0.830 V,
  past the servo's range (0.811 V), and the operating-point check failed. Sinks of a quarter of the area
  left vc 1 mV inside the range there, so the pair was taken back to 200u/3u, where vc is 0.782 V at
  that crossing and 0.738 V at ff (mismatch moves vc by about 4 mV at ff).
- The extracted core reads 0.2 uVrms under the schematic. The extractor writes pre_layout=0 on every
  device, and the kit then shortens the gate overlap (lov) by 9 nm, because the extraction supplies the
  overlap capacitance itself. PSP takes its drain-side and source-side overlap tunnelling current from
  that overlap, so the schematic's pre-layout devices carry about 20 % more gate-current noise at the
  same bias (7.45 against 8.94 fA/rtHz per input at ff with the 225u/3u pair, model bench). The extracted figure is the one
  that the specification holds.

The noise row is met at every corner with the extracted core (5.91 uVrms at ff, sign-off run). The
all-schematic netlist still reads 6.12 uVrms at ff, for the reason above.

## Noise margin over the supply range

The row above was met with no margin. At ff, 70 C and 1.08 V, a legal point of the specification's
range, the extracted-core noise bench read 5.997 uVrms with Cin at 100 pF (`signoff sim
signoff/krespikeamp.toml noise --corner ff_1v32_70C --at vdd=1.08`, at commit d6b4305). The noise row
is now held at 1.08, 1.2 and 1.32 V at every corner, and we set a target of 5.4 uVrms (10 % under the
limit) with at most 5.7 uVrms at the worst of those nine points.

The split at that point (extracted core, Cin 100 pF) was pair and mirror thermal 2.68, their flicker
3.24, pair gate current 3.02, sinks 1.88, pseudo-resistor units 2.32 and recovery units 0.37 uVrms.
Every current at an input node (gate current, sinks, units) refers to the site as i / (omega Cin), so a
larger Cin cuts all of them, while the electrode divider Ce / (Ce + Cin) raises the voltage terms. At
140 pF the divider cost 1.1 dB against 0.8 dB at 100 pF, which is what had limited Cin. The lever
that the earlier sections could not use (the units' conductance, held at 1 nS per side by the ss
operating point) was left alone, because Cin alone reaches the target without touching the solver, and
halving the units would double tau_L and with it the blanking time after a gain change.

| attempt | change | noise at ff, 70 C, 1.08 V (uVrms) |
|---|---|---|
| start | Cin 100 pF, Cf 0.90 pF, Cc 4.2 pF | 5.997 |
| 8, copy of the design, Cin and Cf scaled | Cin 120 pF | 5.61 |
| 8, copy of the design, Cin and Cf scaled | Cin 140 pF | 5.36 |
| 9 | Cin 140 pF, Cf1 1.2 pF (gain recentred), Cf2 1.2 pF to vref, Cc 3.5 pF | 5.40 |

The two copies in attempt 8 scaled Cf with Cin, so their gain fell to 39.5 dB at ss. Attempt 9 became
the design, until the shared reference moved Cf and Cc again (last section). Cf1 at 28.3 um (1.2 pF)
put the gain back at 40.0 dB at tt, Cf2 of the 34 dB setting adds the same capacitance to vref at 40 dB
(0.6 % of noise through the noise gain), and Cc at 48 um (3.5 pF) recentred f_H at 6.3 kHz. Attempt 9
read 5.40 uVrms at ff, 1.08 V (`signoff sim` of the noise bench, extracted core, commit 7f57139), on
the target.

The sinks were then made smaller to keep vc inside the servo's range (next section), and the nodes
behind tera-ohm elements got a nodeset at mid-rail (doc/failures/ss_schematic_sample.md). Over the nine
points the design then read (uVrms, extracted core, `signoff run signoff/krespikeamp.toml` at commit
c33376a, 34 dB in parentheses):

| corner | 1.08 V | 1.2 V | 1.32 V |
|---|---|---|---|
| tt, 37 C | 4.83 (4.84) | 4.83 (4.83) | 4.82 (4.82) |
| ss, 0 C | 4.46 (4.46) | 4.45 (4.46) | 4.45 (4.45) |
| ff, 70 C | 5.40 (5.41) | 5.37 (5.38) | 5.34 (5.34) |

The worst point was ff at 1.08 V, 5.404 uVrms at 40 dB and 5.408 at 34 dB, against the target of 5.4
and the limit of 6. inn sees the same capacitance in both settings, so the two settings differ only by
the second stage's share. The split there (40 dB) was pair 4.61 (thermal 2.40, flicker 3.08, gate current
2.44), pseudo-resistor units 1.75, mirror 1.69, sinks 1.38 and recovery units 0.27 uVrms. The pair's
flicker and thermal noise were the largest part, and the currents at the inputs followed. The
all-schematic netlist read 5.55 uVrms at the same point.

## Sinks and the servo's range

The servo's output range, as the operating-point check bounds it, runs from 0.1 V above vss to 0.1 V
below the servo amplifier's tail, which sits at vref plus the Vsg of the amplifier's input device. With
the sinks at w=8u l=10u ng=8, vc stood 25 to 29 mV under the top at ff, 1.32 V with iref at 0.9 of
nominal. An operating-point probe there (extracted core) showed why. The old sink leaked 8.5 pA from its
drain junction whatever vc was, while the replica's net gate current is only about 5 pA at ff with iref
at 0.9 (97 pA on the source side against -111 pA on the drain side), so the junction alone carried more
than the sink had to, and the servo had to cut the sink's channel off. vc moved 44 mV for 10 % of iref.
Raising the amplifier's tail instead would take its tail source out of saturation at ss, where it has
0.14 V.

Each run below is the ac bench with the extracted core over the three corners and the crossings, each
at iref 0.9, 1.0 and 1.1 of nominal, and the noise bench at ff, 1.08 V (`signoff sim`, commit 7f57139).
XSp, XSn and the replica's XMsink stay exact copies.

| sinks | least room to the top (ff, 1.32 V, iref 0.9, wcs / bcs, mV) | ff, 1.08 V, iref 0.9, to the top (mV) | least room to the bottom (ss, iref 1.1, mV) | noise at ff, 1.08 V, 40 / 34 dB (uVrms) |
|---|---|---|---|---|
| 8u/10u ng=8 (before) | 25 / 29 | 123 | 287 | 5.4012 / 5.4054 |
| 2u/10u ng=2 | 89 / 94 | 175 | 249 | 5.4040 / 5.4092 |
| 2u/20u ng=2 (chosen) | 104 / 110 | 199 | 229 | 5.4034 / 5.4086 |
| 4u/20u ng=4 | 77 / 82 | 173 | 249 | 5.4032 / 5.4075 |
| 2u/40u ng=2 | 118 / 124 | 222 | 210 | 5.4051 / 5.4103 |
| 1u/20u ng=1 | 127 / 132 | 223 | 210 | 5.4047 / 5.4131 |

At 2u/20u the sink's junction leaks 2.1 pA, so its channel carries most of the current. vc now sits at
0.469 V at tt, 0.332 V at ss and 0.659 V at ff, and the crossings (doc/crossings.md, extracted core)
leave it at least 109 mV inside the range at every case. Noise moved by 2 nV at ff, 1.08 V, because inp
now sits about 1.5 mV closer to vref and the units' channel noise is lowest with some offset across
them. The servo loop's phase margin rose to 118 to 125 degrees.

Note that the servo amplifier's sense-side input device (20u/2u) puts 18 to 20 pA of its own gate
current on the replica node at ff, which nothing matches at inp or inn, and the replica pair device is
schematic while the pair is extracted. At ff the balance therefore leans on the pseudo-resistors, which
puts inp 6 to 7 mV below vref, inside its 30 mV bound.

## Recentring on the shared reference

Every channel bench except cmrr now drives the reference input through the probe's shared reference
(about 193 Ohm at 1 kHz) in place of a copy of the site model. The copy had put a 10.3 kHz pole into
the gain-setting network and set half of the band (doc/failures/reference_sets_band.md). Without it,
f_H = beta gm1 / (2 pi Cc) and the gain is Cin / Cf less the loop's loss at 1 kHz, so both Cf and Cc
had to move. The electrode divider that held Cin at 100 pF before the noise margin, and cost 1.1 dB at
140 pF, was the reference electrode's. It is gone with the shared reference, and krespike/model.py no
longer applies it.

Cf sets the gain at tt. Cc sets f_H, and with the reference pole gone f_H follows iref in full, so Cc
was placed between the two outer crossings, ss at iref 0.9 and ff at iref 1.1, and not at tt. Attempts
10 and 11 are `signoff sim signoff/krespikeamp.toml ac` with the extracted core, and the crossings are
`python3 -m krespike.crossings ac` with the extracted core.

| attempt | Cf1 and Cf2 | Cc and Cc2 | gain (dB) | f_H at tt, ss, ff (kHz) | f_H at ss, iref 0.9 and ff, iref 1.1 (Hz) |
|---|---|---|---|---|---|
| 10 | 30.4 um | 71 um | 39.93, 39.88, 39.98 | 6.22, 5.66, 6.87 | not run |
| 11 | 30.25 um | 70.3 um | 40.01 at tt (34.00 at 34 dB) | 6.28, 5.72, 6.94 | 5205 and 7592 |
| 12, as built | 30.25 um (1.37 pF) | 70.1 um (7.4 pF) | 40.02, 39.97, 40.07 | 6.32, 5.75, 6.98 | 5237 and 7643 |

- Attempt 10 took the copy values of the plan and read 0.07 dB low at tt, so Cf's square went from
  30.4 to 30.25 um.
- Attempt 11 put the two crossings 4.1 % and 5.1 % inside the 5 to 8 kHz window. Cc at 70.1 um raises
  both by the same ratio, which puts them on the geometric middle of the window.
- The wire estimates on out and on Cc2's plate now include the bottom plates of Cc (147 fF) and Cf1.

Attempt 12 met every channel row in `signoff run signoff/krespikeamp.toml` at commit 1a06acd
(extracted core). The gain at 34 dB is 33.96 to 34.06 dB and f_H there 5780 to 7005 Hz. With the site's
sealing resistance at 10 and 300 kOhm f_H is 5670 to 6788 Hz and 5919 to 7437 Hz, and with its double
layer at 0.5 nF the gain is 39.93 to 40.05 dB. The OTA phase margin fell from about 120 degrees to 82.9
to 85.0 degrees (84.7 to 86.1 at 34 dB), because the reference's resistance no longer puts a zero near
10 kHz into the loop. On attempt 12 the crossings at iref 0.9 and 1.1 read 5237 Hz at ss and 7643 Hz at
ff (`make crossings` at commit 2549c5b, doc/crossings.md), 4.7 % and 4.5 % inside the window. With the
site's sealing resistance at 300 kOhm as well, ff at iref 1.1 read 8157 Hz. With the mid-rail
follower's second stage, added for the array, f_H no longer moves with the site's sealing resistance,
and the same case reads 7536 Hz (7661 Hz at 34 dB); every crossing meets, within 5225 to 7687 Hz
(`make crossings` at commit a49223e, doc/datasheet.md).

Noise over the nine points (uVrms, same run, 34 dB in parentheses):

| corner | 1.08 V | 1.2 V | 1.32 V |
|---|---|---|---|
| tt, 37 C | 4.80 (4.80) | 4.79 (4.80) | 4.78 (4.79) |
| ss, 0 C | 4.44 (4.44) | 4.43 (4.44) | 4.43 (4.43) |
| ff, 70 C | 5.34 (5.34) | 5.31 (5.31) | 5.28 (5.28) |

The worst point is still ff at 1.08 V, 5.336 uVrms at 40 dB and 5.341 at 34 dB.

## Input capacitors within the kit's MIM rules, attempts on a copy

The kit allows at most 5625 um2 per MIM device (MIM.g) and recommends at most 174,800 um2 of MIM per
chip (MIM.gR), which signoff's DRC holds. The site holds 200,201 um2 (`make area`), and each Cin is one
93,025 um2 device. A site of at most 170,000 um2 leaves room for Cin of 117.4 pF a side in 25 units of
55.9 um (4.70 pF), with Cf at 27.74 um (1.16 pF) so that Cin / Cf, the gain and Cc stay as they are
(169,809 um2 in all). Each row below is the noise bench at ff, 70 C, 1.08 V with the core extracted
(`signoff sim signoff/krespikeamp.toml noise --corner ff_1v32_70C --at vdd=1.08`), on a copy of commit
eaad178 with the change of the row.

| attempt | change | noise at ff, 1.08 V (uVrms) |
|---|---|---|
| start | Cin 140 pF, one device a side | 5.341 |
| 13 | Cin 117.4 pF in 25 units, Cf 1.16 pF | 5.616 |
| 14 | one pseudo-resistor unit a side removed | 5.422 |
| 15 | both units kept, vpr fed 8 nA in place of 16 nA | 5.479 |
| 16 | vpr fed 12 nA | 5.547 |

- At attempt 13 the split was the pair and mirror 5.01, the sinks 1.13 and 1.02, the four units 1.02,
  1.02, 0.92 and 0.92, and the recovery units 0.24 and 0.21 uVrms. A current at an input refers to the
  site as i / (omega Cin), so the sinks and units cost more with the smaller Cin, and their conductance
  was the lever left.
- At attempt 15 one of the ten ss mismatch samples of the ac bench found no operating point of its own.
  At attempt 16 all ten converged, and every channel row met at the three corners (`signoff sim` of every
  channel bench), with f_L at 10.3 to 15.0 Hz and the worst offset over 30 samples -14.1 mV.
- The array bench met its rows at ss with the units, but array_noise found no released operating point
  at any corner (doc/failures/array_noise_released_point.md), so the units are not in the design yet and
  the site's MIM stands in signoff/pending.
