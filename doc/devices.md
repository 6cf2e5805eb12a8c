# Input pair and load devices

We characterize the input pair (sg13_lv_pmos) and the mirror load (sg13_lv_nmos) as schematic single devices, with no layout parasitics and no mismatch. The figures feed the closed-form sizing model. `krespike.devices` fills the `.param` line of `devices/pmos_pair.sp` or `devices/nmos_load.sp`, runs the deck through the project runner and fits the drain current noise.

## Benches

- The pair device has its gate at vdd/2 of the corner, its bulk tied to its source and its drain held at 0.4 V (`--vd`), which stands in for the gate voltage of the load.
- The load device is diode connected, with source and bulk at vss.
- A 1 mV DC sweep finds the source voltage (pair) or the gate and drain voltage (load) at which the drain current equals id. Two Newton steps on log(id) remove the interpolation error. That node is then held by a voltage source for the small-signal and noise analyses, because a current source would carry away the drain noise.
- Drain and gate currents are sensed by zero-volt sources driving H elements of 1 V/A. The drain spectrum runs from 0.1 Hz to 100 MHz at 20 points per decade. The gate spectrum is read at 1 kHz.

## Figures

Every figure is in SI units. In the tables below, 1 pA/um2 equals 1 A/m2.

| figure | unit | meaning |
|---|---|---|
| vsg (pair), vgs (load) | V | gate-source voltage at id |
| gm, gds | S | at the operating point |
| cgg, cgg_per_area | F, F/m2 | gate capacitance at the operating point, per drawn W L |
| ig | A | net DC gate current, positive when it flows out of the gate terminal into the source that drives it |
| ig_source, ig_drain, ig_bulk | A | parts of ig exchanged with each terminal, with the same sign, adding up to ig |
| ig_lead | A | ig sensed in the gate lead, a cross-check |
| s_white | A2/Hz | white floor of the drain current |
| flicker_a, alpha | A2/Hz at 1 Hz, none | S_fl(f) = A / f^alpha |
| cox | F/m2 | epsrox eps0 / tox of the model card |
| flicker_k | V2 F | K of N(f) = K / (Cox W L f^alpha), equal to A Cox W L / gm^2 |
| flicker_corner_hz | Hz | (A / S_white)^(1/alpha) |
| s_ig_1k, shot_2qig | A2/Hz | gate current noise at 1 kHz, and 2 q abs(ig) |
| psp_sfl, psp_sid, psp_fknee_hz | A2/Hz, Hz | the model's own flicker density at 1 Hz, white density and corner |
| white_from_hz, white_to_hz | Hz | extent of the white plateau |

The split of ig comes from the PSP terminal currents igs, igd and igb, and the total from ige. The lead current agrees with them to about 1 pA, which is the solver's absolute tolerance, so the model's terminal currents are reported and the lead is only checked against them.

## Flicker fit

- The white floor is the stretch around the lowest density that stays within 3 % of it. It must span at least half a decade, otherwise the fit stops with an error.
- The floor is the median over that stretch once the fitted flicker is taken out. Four passes are made.
- log S_fl = log A - alpha log f is fitted by least squares, where S_fl is the total density less the white floor. The band holds the points above 1 Hz and below the plateau where S_fl is at least ten times S_white. At least five points are needed, and the rms misfit in log density must stay below 0.05.
- The labelled noise parts are never used, because the kit's PSP model labels its two flicker sources alike.
- The drain density rises again above a few MHz, roughly a fifth of fT. The band is therefore bounded by the start of the plateau, and the rise stays out of it.
- Cox is taken from the model card (PSP lp_epsrox and lp_tox), not from cgg, and K is referred to the drawn W L. K is in V2 F for alpha = 1 and carries Hz^(alpha-1) otherwise.

The OSDI PSP device exposes flicker and noise figures at the operating point (listed with `show`): sfl, sfledge, sid, fknee, sqrtsff, sqrtsfw, sig, sigs and sigd. We compare A with sfl plus sfledge (the edge part is zero in this kit), S_white with sid and the corner with fknee.

## Default devices at the locked corners

Schematic single device, pair w=1000u l=1u ng=40 and load w=20u l=10u ng=2, both at 2 uA, pair drain at 0.4 V. Made by `python3 -m krespike.devices --table` at tt, ss and ff.

| figure | pmos tt | pmos ss | pmos ff | nmos tt | nmos ss | nmos ff |
|---|---|---|---|---|---|---|
| vsg or vgs (mV) | 268.5 | 356.1 | 179.6 | 216.4 | 266.4 | 168.4 |
| id (uA) | 2 | 2 | 2 | 2 | 2 | 2 |
| gm (uS) | 59.72 | 68.54 | 53.34 | 35.87 | 40.09 | 32.65 |
| gm/id (1/V) | 29.86 | 34.27 | 26.67 | 17.94 | 20.04 | 16.33 |
| gds (nS) | 42.09 | 43.24 | 44.65 | 831.7 | 843.4 | 959.5 |
| cgg (pF) | 2.342 | 2.258 | 2.447 | 1.036 | 1.018 | 1.065 |
| cgg per area (fF/um2) | 2.342 | 2.258 | 2.447 | 5.179 | 5.092 | 5.323 |
| ig (pA) | 54.19 | 27.8 | -65.63 | -14.37 | -4.06 | -53.46 |
| ig to source (pA) | 127.7 | 37.5 | 397.8 | -7.504 | -2.114 | -27.97 |
| ig to drain (pA) | -73.5 | -9.702 | -463.4 | -6.869 | -1.947 | -25.49 |
| ig to bulk (pA) | 5.952e-10 | 2.183e-10 | 1.703e-09 | -2.134e-09 | -4.17e-10 | -1.092e-08 |
| S_ig at 1 kHz (1e-30 A2/Hz) | 65.82 | 15.9 | 278.5 | 4.608 | 1.303 | 17.14 |
| 2 q abs(ig) (1e-30 A2/Hz) | 17.37 | 8.907 | 21.03 | 4.606 | 1.301 | 17.13 |
| S_white (1e-24 A2/Hz) | 1.211 | 1.212 | 1.21 | 0.4296 | 0.422 | 0.436 |
| A (1e-21 A2/Hz at 1 Hz) | 1.972 | 2.442 | 1.625 | 1.593 | 1.825 | 1.395 |
| alpha | 1 | 1 | 1 | 1 | 1 | 1 |
| Cox (fF/um2) | 17.53 | 16.85 | 18.26 | 15.41 | 14.82 | 16.06 |
| K (1e-24 V2 F) | 9.692 | 8.759 | 10.43 | 3.817 | 3.367 | 4.203 |
| flicker corner (Hz) | 1629 | 2014 | 1344 | 3709 | 4324 | 3201 |
| A over PSP sfl | 1 | 1 | 1 | 1 | 1 | 1 |
| S_white over PSP sid | 1 | 1 | 1 | 1.001 | 1.001 | 1.001 |
| corner over PSP fknee | 0.9999 | 1 | 0.9997 | 0.9993 | 0.9993 | 0.9993 |

- The fit reproduces the model's own figures. A matches sfl to 2e-5, and S_white and the corner are within 0.1 % of sid and fknee. alpha is 1 because the kit's flicker exponent is 1.
- The pair gate current is a difference. The source part flows out of the gate because the gate sits below the channel, and the drain part flows in because the gate sits above the drain. The net current changes sign at ff, while the gate current noise follows the sum of the parts (3.8 times 2 q abs(ig) at tt and 13 times at ff). The load gate current flows one way, and its noise equals 2 q abs(ig).
- The pair cgg in weak inversion is 2.3 fF/um2, about a seventh of Cox.
- The load runs at gm/id of 16 to 20 /V, so gm3/gm1 is 0.60 at tt, 0.58 at ss and 0.61 at ff. The load is not yet a small noise contributor at this size.

## Pair gate current at the load's drain voltage

Default pair with its drain at the load's vgs of the table above. Made by `python3 -m krespike.devices --corner tt --vd 0.2164`, `--corner ss --vd 0.2664` and `--corner ff --vd 0.1684`.

| corner | vd (V) | ig (pA) | to source (pA) | to drain (pA) | S_ig at 1 kHz over 2q (pA) |
|---|---|---|---|---|---|
| tt | 0.2164 | -8.17 | 127.6 | -135.8 | 268 |
| ss | 0.2664 | 20.3 | 37.5 | -17.1 | 57.1 |
| ff | 0.1684 | -512 | 397 | -909 | 1315 |

With the drain at its real level, the drain part grows and each pair device draws about 0.5 nA into its gate at ff. The 0.4 V stand-in understates the gate leakage and its noise.

## Sizing grid

The pair grid covers gate areas of 250, 500, 1000, 2000 and 4000 um2 with L of 0.5, 1, 2 and 4 um. W is area / L, split into the fewest fingers of at most 25 um whose width is a multiple of 10 nm. The load grid covers L of 2, 5, 10 and 20 um with W/L of 0.5, 1 and 2. Every point runs at 1, 2 and 3 uA, which gives 96 points per corner. `python3 -m krespike.devices --corner ff --grid` and `--corner tt --grid` write every point, with its geometry and figures, to `build/devices/grid_<corner>.json`.

Pair gate current per area at ff, schematic single device, drain at 0.4 V (pA/um2). The net columns are ig / (W L), and the S_ig/2q columns are the gate current noise at 1 kHz expressed as an equivalent shot current.

| area (um2) | L (um) | net at 1 uA | net at 2 uA | net at 3 uA | S_ig/2q at 1 uA | S_ig/2q at 2 uA | S_ig/2q at 3 uA |
|---|---|---|---|---|---|---|---|
| 250 | 0.5 | -0.131 | 0.0036 | 0.0894 | 1.74 | 1.87 | 1.96 |
| 250 | 1 | 0.00535 | 0.0902 | 0.15 | 0.94 | 1.02 | 1.08 |
| 250 | 2 | 0.087 | 0.18 | 0.258 | 0.554 | 0.647 | 0.725 |
| 250 | 4 | 0.178 | 0.336 | 0.479 | 0.411 | 0.57 | 0.713 |
| 500 | 0.5 | -0.255 | -0.131 | -0.0539 | 1.61 | 1.74 | 1.82 |
| 500 | 1 | -0.0656 | 0.00534 | 0.0528 | 0.869 | 0.94 | 0.988 |
| 500 | 2 | 0.0249 | 0.087 | 0.136 | 0.492 | 0.554 | 0.604 |
| 500 | 4 | 0.118 | 0.229 | 0.328 | 0.352 | 0.463 | 0.562 |
| 1000 | 0.5 | -0.374 | -0.255 | -0.184 | 1.5 | 1.61 | 1.69 |
| 1000 | 1 | -0.129 | -0.0656 | -0.0254 | 0.806 | 0.869 | 0.909 |
| 1000 | 2 | -0.0203 | 0.0249 | 0.0585 | 0.447 | 0.492 | 0.526 |
| 1000 | 4 | 0.0527 | 0.118 | 0.176 | 0.286 | 0.352 | 0.41 |
| 2000 | 0.5 | -0.489 | -0.374 | -0.305 | 1.38 | 1.5 | 1.56 |
| 2000 | 1 | -0.187 | -0.129 | -0.0925 | 0.748 | 0.806 | 0.842 |
| 2000 | 2 | -0.0564 | -0.0203 | 0.00463 | 0.411 | 0.447 | 0.472 |
| 2000 | 4 | 0.0122 | 0.0527 | 0.087 | 0.246 | 0.286 | 0.321 |
| 4000 | 0.5 | -0.607 | -0.489 | -0.422 | 1.26 | 1.38 | 1.45 |
| 4000 | 1 | -0.244 | -0.187 | -0.153 | 0.691 | 0.748 | 0.782 |
| 4000 | 2 | -0.0877 | -0.0564 | -0.0361 | 0.38 | 0.411 | 0.431 |
| 4000 | 4 | -0.0148 | 0.0122 | 0.0337 | 0.219 | 0.246 | 0.267 |

Load gm/id (1/V) and flicker corner at tt, schematic single device.

| L (um) | W/L | gm/id at 1 uA | gm/id at 2 uA | gm/id at 3 uA | corner at 1 uA (Hz) | corner at 2 uA (Hz) | corner at 3 uA (Hz) |
|---|---|---|---|---|---|---|---|
| 2 | 0.5 | 14 | 10.9 | 9.28 | 1.34e+05 | 2.14e+05 | 2.79e+05 |
| 2 | 1 | 17.6 | 14.1 | 12.2 | 8.27e+04 | 1.35e+05 | 1.79e+05 |
| 2 | 2 | 21.2 | 17.6 | 15.6 | 5e+04 | 8.39e+04 | 1.12e+05 |
| 5 | 0.5 | 14.2 | 11 | 9.41 | 2.29e+04 | 3.65e+04 | 4.75e+04 |
| 5 | 1 | 17.8 | 14.3 | 12.4 | 1.43e+04 | 2.32e+04 | 3.05e+04 |
| 5 | 2 | 21.5 | 17.9 | 15.8 | 8.71e+03 | 1.45e+04 | 1.93e+04 |
| 10 | 0.5 | 14.3 | 11.1 | 9.49 | 5.92e+03 | 9.41e+03 | 1.22e+04 |
| 10 | 1 | 17.9 | 14.4 | 12.5 | 3.71e+03 | 6.01e+03 | 7.89e+03 |
| 10 | 2 | 21.6 | 18 | 15.9 | 2.27e+03 | 3.77e+03 | 5.01e+03 |
| 20 | 0.5 | 14.4 | 11.2 | 9.57 | 1.52e+03 | 2.41e+03 | 3.13e+03 |
| 20 | 1 | 18 | 14.5 | 12.6 | 955 | 1.54e+03 | 2.02e+03 |
| 20 | 2 | 21.6 | 18 | 15.9 | 574 | 955 | 1.27e+03 |

Flicker coefficients by corner. The default column is from the table of default devices, and the grid columns span all the points of that device at the corner.

| device | corner | K default (1e-24 V2 F) | K over the grid (1e-24 V2 F) | alpha |
|---|---|---|---|---|
| pair | tt | 9.692 | 9.53 to 10.1 | 1 |
| pair | ss | 8.759 | grid not run | 1 |
| pair | ff | 10.43 | 10.3 to 10.9 | 1 |
| load | tt | 3.817 | 3.41 to 4.34 | 1 |
| load | ss | 3.367 | grid not run | 1 |
| load | ff | 4.203 | 3.81 to 4.76 | 1 |

- The pair K varies by about 6 % over geometry and current at a corner, so one K per corner, with alpha of 1, is adequate for the pair.
- The load K spans about 25 % and rises as the load moves toward strong inversion (lower gm/id). The model should take it from the grid point nearest the load size.
- At ff the net pair gate current turns negative for short, wide devices, where the drain part outweighs the source part. The noise-equivalent current is always larger than the net, and it is what the noise model must use.
- A matches sfl to 2e-5 at every point of both grids, and S_white is within 0.5 % of sid.
