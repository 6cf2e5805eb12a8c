# Input pair sizing

We size the input pair and the coupling capacitors by the closed-form noise integration of Noise
Performance Design of CMOS Preamplifier for the Active Semiconductor Neural Probe (Section II.2,
equations 12 to 14), carried over to a closed loop. `krespike/model.py` integrates each input noise
density over the two-pole, one-zero response from 50 Hz to 5 kHz and multiplies the OTA's own noise by
the noise gain (Cin + Cf + Cp) / Cin and by the electrode divider. The currents at the input nodes (gate
current noise, sink shot noise, pseudo-resistor noise) are referred to the site as i / (omega Cin).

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
current (1 to 3 uA per side) and Cin (40 to 100 pF) at ff and 70 C. Cf follows Cin at a ratio of 111. The
second stage, bias, vref and servo are a budget line of 1.0 uVrms. A point whose net gate current enters
the gate is not served, because the PMOS sinks can only draw current from the inputs.

![noise against gate area](plots/noise_vs_area.png)

| area (um2) | L (um) | id (uA) | Cin (pF) | Ig (pA) | gm3/gm1 | model noise (uVrms) |
|---|---|---|---|---|---|---|
| 500 | 2 | 3 | 100 | 68 | 0.35 | 5.86 |
| 500 | 2 | 2 | 100 | 44 | 0.40 | 5.90 |
| 1000 | 4 | 2 | 100 | 118 | 0.42 | 5.97 |
| 1000 | 2 | 2 | 100 | 25 | 0.39 | 6.01 |

No point meets 6 uVrms at ff with margin. The best model figure is 5.86 uVrms. Cin is held at 100 pF,
because above that the electrode divider costs more than 0.9 dB. Below 500 um2 flicker rises faster than
gate noise falls, and above 1000 um2 the gate noise dominates.

## Chosen point and transistor results

The first cut took the pair at 500 um2 and L = 4 um (w=125u l=4u ng=10) with 2 uA per side, until the last
section below moved it to 200u/3u. L = 4 um was kept in place of the
model's best L = 2 um because the grid holds the drain at 0.4 V, and the mirror holds it near 0.3 V. A
1000 um2 pair at L = 2 um draws a net -58 pA into its gate at ff with the drain at 0.3 V (single-device
sweep, schematic), which the sinks cannot serve. At L = 4 um the net current leaves the gate at every
corner for drains down to 0.2 V. Cin is 100 pF and Cf
0.90 pF.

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
  gate current through the body effect, so the sinks stay at w=8u l=10u ng=8.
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
