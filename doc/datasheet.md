# krespikeamp datasheet

krespikeamp amplifies the signal of one electrode site by 40 dB from about 20 Hz to 6.5 kHz and drives
the site multiplexer from an output at mid-rail. The site electrode and the reference electrode are
AC-coupled through 100 pF cap_cmim capacitors into a two-stage Miller OTA with a PMOS input pair.
Feedback capacitors of 0.90 pF set the gain, and bias-tracked PMOS pseudo-resistors set the DC level of
both inputs. The output is out - vref = (Cin / Cf) (electrode - reference), with no inversion. The input
noise is 5.91 uVrms at worst (ff, 1.32 V, 70 C) over 50 Hz to 5 kHz with the OTA core drawn and
extracted.

## Ports

| port | direction | meaning |
|---|---|---|
| electrode | in | site electrode, AC-coupled |
| reference | in | reference electrode, AC-coupled |
| out | out | channel output, vref plus 100 times the difference, into 2 pF through the multiplexer switch |
| vref | out | mid-rail, vdd / 2 |
| iref | in | reference current, 1 uA at 37 C, PTAT, within 10 %, sunk from the pin |
| vdd, vss | supply | 1.08 to 1.32 V |

## Blocks

| block | contents | current at tt |
|---|---|---|
| krespike_input | 2 x 100 pF Cin, 2 x 0.90 pF Cf, two pseudo-resistor units per input gated from vpr, inn units on a tap at a tenth of out - vref (9 + 1 MOhm rhigh), two recovery units on inp, two PMOS gate-current sinks | nA |
| krespike_ota_core (drawn) | PMOS pair 200u/3u (600 um2 each, 16 fingers) in weak inversion in its own well on the common source, NMOS mirror 8u/40u, 60u/2u tail | 2 uA |
| krespike_ota | the core, NMOS second stage at the mirror's density, cascoded PMOS source, 4.2 pF Miller capacitor | 2 uA |
| krespike_servo | copy of one input device with copies of the mirror diode and of a sink, 2 pF integrating node, weak-inversion amplifier driving vc; a 1280-unit PMOS diode at vref fed 16 nA, whose gate is vpr | 2 uA |
| krespike_bias | cascoded PMOS diode for iref, vbpc and vbn branches | 4.2 uA with iref |
| krespike_midrail | 2 x 600 kOhm rhigh, 1.5 pF tap filter, NMOS-input follower with 3 pF at vref | 2.0 uA |

## Differences from the published design

- The band is set by the closed loop. The upper corner is f_H = beta gm1 / (2 pi Cc) with
  beta = Cf / (Cin + Cf + Cp), so gain holds across corners, where the paper set its band with the
  open-loop dominant pole.
- The flicker coefficients are refitted from SG13G2 single-device benches, from the total drain-current
  noise less its white floor, because PSP labels both of its flicker sources alike. At the channel's own
  bias the pair's K is 8.7e-24 to 1.03e-23 V2 F and the mirror's 3.7e-24 to 4.6e-24 V2 F, both with
  alpha of 1.00 (model bench, ss to ff).
- The DC path of the inputs is built for the thin gate oxide of sg13_lv, which leaks tens to hundreds
  of pA through each input gate. PMOS sinks carry the net current out of the inputs, set by a servo that
  holds a replica input at vref, and pseudo-resistor units whose conductance follows a PTAT bias current
  (about 1 nS per input) tie each input to its DC level. On inn the units return to a tenth of the
  output swing. The gate current's noise is the third term of the area trade, and it is cut by running
  the pair at W/L of 67, whose low Vsg lowers the source-side gate current (doc/sizing.md).

## Results

Each table gives the figures of one netlist source at the three corners (tt 1.2 V 37 C, ss 1.08 V 0 C,
ff 1.32 V 70 C), with the lowest and highest over the corners (and over the samples where the row has
them) against the specification's limit.

- Extracted core: `signoff run signoff/krespikeamp.toml` at commit 2907be0, SIGNOFF PASS. The OTA core
  is simulated from its extracted layout and every other block from its schematic.
- Schematic: `signoff sim signoff/krespikeamp.toml BENCH --schematic` for each bench at commit 2907be0.
- Model: the model bench of the same two runs, whose parameters come from block simulations of that
  netlist at that corner.

### Extracted core

| figure | limit | tt | ss | ff | min | max |
|---|---|---|---|---|---|---|
| gain at 1 kHz (dB) | 39 to 41 | 39.93 | 39.82 | 40.04 | 39.82 | 40.04 |
| lower corner (Hz) | at most 50 | 19.7 | 17.8 | 22.7 | 17.8 | 22.7 |
| lower corner, 10 samples per corner (Hz) | at most 50 | | | | 15.2 | 23.2 |
| upper corner (kHz) | 5 to 8 | 6.52 | 6.02 | 7.11 | 6.02 | 7.11 |
| input noise, 50 Hz to 5 kHz (uVrms) | at most 6 | 5.14 | 4.64 | 5.91 | 4.64 | 5.91 |
| THD at 4 mVpp, 1 kHz (%) | at most 1 | 0.150 | 0.156 | 0.145 | 0.145 | 0.156 |
| THD, 10 samples per corner (%) | at most 1 | | | | 0.138 | 0.163 |
| OTA loop phase margin (deg) | at least 55 | 122.4 | 123.4 | 120.9 | 120.9 | 123.4 |
| follower loop phase margin (deg) | at least 55 | 72.8 | 74.5 | 71.8 | 71.8 | 74.5 |
| servo loop phase margin (deg) | at least 55 | 116.6 | 119.2 | 116.2 | 116.2 | 119.2 |
| CMRR at 1 kHz, 30 samples at tt (dB) | at least 50 | | | | 70.9 | 90.5 |
| supply power, iref included (uW) | at most 45 | 14.7 | | | | |
| channel tone gain (dB) | 39 to 41 | 39.83 | | | | |
| channel spike gain (V/V) | 85 to 112 | 95.2 | 94.8 | 95.6 | 94.8 | 95.6 |
| output offset, 10 samples (mV) | 130, 70, 150 by corner | -9.0 to 3.8 | -4.7 to 4.2 | -17.3 to -1.4 | -17.3 | 4.2 |
| start-up drift, last second of 4 s (mV) | at most 1 | 0.10 | 0.11 | 0.45 | 0.10 | 0.45 |
| start-up settle to 10 mV (s) | | 0.38 | 0.34 | 0.37 | 0.34 | 0.38 |
| model against transistor noise (dB) | -1 to 1 | -0.13 | -0.14 | -0.12 | -0.14 | -0.12 |

### Model, on the extracted core's netlist

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| input noise, 50 Hz to 5 kHz (uVrms) | at most 6 | 5.06 | 4.57 | 5.83 |
| output noise through the fitted response (uVrms), transistors in parentheses | | 490 (491) | 433 (436) | 576 (573) |
| spike SNR (stretch) | at least 5 | 14.2 | 17.7 | 10.4 |
| input at 1 % THD from the cubic (mV peak) | | 3.78 | 3.27 | 4.48 |
| dynamic range (dB, stretch) | at least 50 | 54.4 | 54.1 | 54.7 |
| gm1 (uS) | | 29.5 | 29.5 | 29.5 |
| gm3 / gm1 | | 0.35 | 0.35 | 0.34 |
| Cp at inn (pF) | | 0.58 | 0.60 | 0.57 |
| first pole of the closed loop (kHz) | | 6.37 | 5.85 | 6.97 |
| gate-current noise per input (fA/rtHz) | | 3.57 | 1.92 | 7.12 |
| sink current per input (pA) | | 21.8 | 10.9 | 14.7 |

The model's split at ff, with the transistors' split of the same run in parentheses (uVrms): pair
thermal 2.79 (2.85), pair flicker 3.00 (3.07), pair gate current 2.74 (2.74), mirror 1.64 (1.68), sinks
1.10 (1.10), pseudo-resistor units 2.40 (2.39), second stage, bias and vref 0.14 (0.17). The
transistors' induced gate noise (PSP's igig) is counted with the pair's thermal part, as the model's
drain-current floor counts it.

### Schematic

| figure | limit | tt | ss | ff | min | max |
|---|---|---|---|---|---|---|
| gain at 1 kHz (dB) | 39 to 41 | 39.93 | 39.82 | 40.04 | 39.82 | 40.04 |
| lower corner (Hz) | at most 50 | 19.9 | 18.0 | 22.3 | 18.0 | 22.3 |
| upper corner (kHz) | 5 to 8 | 6.52 | 6.02 | 7.11 | 6.02 | 7.11 |
| input noise, 50 Hz to 5 kHz (uVrms) | at most 6 | 5.22 | 4.66 | 6.12 | 4.66 | 6.12, over the limit |
| THD at 4 mVpp, 1 kHz (%) | at most 1 | 0.149 | 0.156 | 0.145 | 0.145 | 0.156 |
| OTA loop phase margin (deg) | at least 55 | 122.6 | 123.6 | 121.1 | 121.1 | 123.6 |
| follower loop phase margin (deg) | at least 55 | 72.8 | 74.5 | 71.8 | 71.8 | 74.5 |
| servo loop phase margin (deg) | at least 55 | 116.6 | 119.3 | 116.1 | 116.1 | 119.3 |
| CMRR at 1 kHz, 30 samples at tt (dB) | at least 50 | | | | 70.1 | 82.0 |
| supply power, iref included (uW) | at most 45 | 14.7 | | | | |
| channel tone gain (dB) | 39 to 41 | 39.83 | | | | |
| channel spike gain (V/V) | 85 to 112 | 95.5 | 95.2 | 95.0 | 95.0 | 95.5 |
| output offset, 10 samples (mV) | 130, 70, 150 by corner | -6.4 to -0.1 | not measured | -17.4 to -5.1 | | |
| lower corner and THD over 10 samples per corner | | | not measured | | | |
| start-up drift, last second of 4 s (mV) | at most 1 | 0.04 | 0.02 | 0.09 | 0.02 | 0.09 |
| start-up settle to 10 mV (s) | | 0.34 | 0.33 | 0.36 | 0.33 | 0.36 |
| model noise (uVrms) | | 5.14 | 4.59 | 6.05 | | |
| model against transistor noise (dB) | -1 to 1 | -0.12 | -0.13 | -0.10 | -0.13 | -0.10 |
| spike SNR, model (stretch) | at least 5 | 13.7 | 17.5 | 9.7 | | |
| dynamic range, model (dB, stretch) | at least 50 | 54.4 | 54.1 | 54.3 | | |

- The all-schematic netlist reads 0.2 uVrms more noise than the extracted core at every corner, and is
  over the limit at ff. The extractor marks its devices post-layout (pre_layout=0), and the kit then
  draws a shorter gate overlap, which carries less overlap tunnelling current and so less gate-current
  noise (doc/sizing.md). The specification holds the extracted figure.
- At ss, mismatch sample 2 of the all-schematic netlist has a false operating point (inn 18.7 mV from
  inp, out 288 mV from vref, after failed dynamic gmin stepping), from which the operating-point
  transient stops at 0.5 ns. The three ss rows over samples are not measured on this netlist. The same
  sample with the extracted core finds the circuit's own point and meets every row. This is open, and
  listed in signoff/pending (doc/failures/ss_schematic_sample.md).

## Curves

Every curve is made by a committed script from the schematic benches, outside sign-off, and says so on
the plot: `make plots` (gain and phase, f_H, mismatch, start-up, noise density) and `make thd-sweep`, at
commit 2907be0. The mismatch plot marks ss sample 2, whose all-schematic operating point failed its check.

![gain and phase](plots/gain_phase.png)

![noise density](plots/noise_density.png)

At ff the model's total lies on the transistors' density across the band (all-schematic netlist, 6.05
against 6.12 uVrms). Below 300 Hz the currents at the input nodes lead (the pair's gate current, the
pseudo-resistor units and the sinks), and above 1 kHz the pair's thermal noise and flicker and the
mirror do.

![THD against amplitude](plots/thd_sweep.png)

THD is set by the pseudo-resistor units up to about 3 mV peak at the site and then by the output's room,
which ends in a sharp knee. The cubic is fitted to the model bench's short sweep (1 to 5 mV peak) and
places the 1 % point within 0.5 dB of the full sweep at tt and ff and 0.8 dB under it at ss
(doc/thd_sweep.md).

![f_H against temperature and reference current](plots/fh_temperature.png)

![offset and CMRR over mismatch](plots/mismatch.png)

![start-up](plots/startup.png)

![noise against gate area](plots/noise_vs_area.png)

The area sweep is the first cut's sizing model at ff (doc/sizing.md), kept for the trade of flicker
against gate current. The last section of doc/sizing.md records how the pair was then moved to
200u/3u.

## Layout

The OTA core is drawn from the kit's PCells (doc/layout.md), 9855 um2 at 150.6 by 65.4 um.

![layout of krespike_ota_core](plots/krespike_ota_core_layout.png)
