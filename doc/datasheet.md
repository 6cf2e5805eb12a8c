# krespikeamp datasheet

krespikeamp amplifies the signal of one electrode site by 40 dB from about 20 Hz to 6 kHz and drives the
site multiplexer from an output at mid-rail. The site electrode and the reference electrode are
AC-coupled through 100 pF cap_cmim capacitors into a two-stage Miller OTA with a PMOS input pair.
Feedback capacitors of 0.90 pF set the gain, and bias-tracked PMOS pseudo-resistors set the DC level of
both inputs. The output is out - vref = (Cin / Cf) (electrode - reference), with no inversion.

The figures below come from the runs named in README.md at commit 4913340: "extracted core" is the
sign-off run, with the OTA core simulated from its extracted layout and every other block from its
schematic, and "schematic" is the same benches with every block schematic. Crossing figures are
schematic, from doc/crossings.md. The noise model is not built yet, so no figure here is from the model.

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
| krespike_ota_core (drawn) | PMOS pair 125u/4u (500 um2 each) in weak inversion in its own well on the common source, NMOS mirror 8u/40u, 60u/2u tail | 2 uA |
| krespike_ota | the core, NMOS second stage at the mirror's density, cascoded PMOS source, 4.2 pF Miller capacitor | 2 uA |
| krespike_servo | copy of one input device with copies of the mirror diode and of a sink, 2 pF integrating node, weak-inversion amplifier driving vc; a 1280-unit PMOS diode at vref fed 16 nA, whose gate is vpr | 2 uA |
| krespike_bias | cascoded PMOS diode for iref, vbpc and vbn branches | 4.2 uA with iref |
| krespike_midrail | 2 x 600 kOhm rhigh, 1.5 pF tap filter, NMOS-input follower with 3 pF at vref | 2.0 uA |

## Differences from the published design

- The band is set by the closed loop. The upper corner is f_H = beta gm1 / (2 pi Cc) with
  beta = Cf / (Cin + Cf + Cp), so gain holds across corners, where the paper set its band with the
  open-loop dominant pole.
- The flicker coefficients are refitted from SG13G2 single-device benches (doc/devices.md). The pair's
  K is about 1.0e-23 V2 F and the mirror's about 4e-24 V2 F, with alpha of 1.0.
- The DC path of the inputs is built for the thin gate oxide of sg13_lv, which leaks tens to hundreds
  of pA out of each input gate. PMOS sinks carry that current out of the inputs, set by a servo that
  holds a replica input at vref. Each input is then tied to its DC level by pseudo-resistor units whose
  conductance is set by a PTAT bias current (about 1 nS per input), not by off-current, and on inn the
  units return to a tenth of the output swing. The lower corner then tracks over corners and mismatch
  (16 to 23 Hz), the output's DC level stays within 14 mV of vref over mismatch, and the operating point
  is found at every corner. The gate current's noise is the third term of the area trade, which caps the pair at
  500 um2 and puts Cin at 100 pF.

## Performance

| figure | tt, 1.2 V, 37 C | ss, 1.08 V, 0 C | ff, 1.32 V, 70 C | unit |
|---|---|---|---|---|
| gain at 1 kHz, extracted core | 39.92 | 39.81 | 40.03 | dB |
| lower corner, extracted core | 19.8 | 17.8 | 22.7 | Hz |
| upper corner, extracted core | 6.28 | 5.79 | 6.86 | kHz |
| upper corner at iref 0.9 / 1.1 of nominal, schematic | 5.95 / 6.59 | 5.49 / 6.07 | 6.49 / 7.21 | kHz |
| input noise, 50 Hz to 5 kHz, extracted core | 5.46 | 4.94 | 6.29 | uVrms |
| input noise, 50 Hz to 5 kHz, schematic | 5.51 | 4.96 | 6.43 | uVrms |
| THD at 4 mVpp, 1 kHz, extracted core | 0.152 | 0.157 | 0.148 | % |
| OTA loop phase margin, extracted core | 120.3 | 121.1 | 119.0 | deg |
| follower loop phase margin | 72.8 | 74.5 | 71.8 | deg |
| servo loop phase margin, extracted core | 116.5 | 119.1 | 114.7 | deg |
| CMRR at 1 kHz, worst of 30 samples, extracted core | 70.5 | | | dB |
| supply power, iref included, extracted core | 14.7 | | | uW |
| tone gain and spike gain in the channel transient, extracted core | 39.82 and 95.7 | 94.6 | 95.7 | dB, V/V |
| output offset, worst of 10 samples, extracted core | 9.6 | 6.4 | -13.7 | mV |
| start-up settle time of out to 10 mV, from a 100 us supply ramp, extracted core | 0.35 | 0.33 | 0.32 | s |

The OTA's phase margin is above 90 degrees because the electrode's series resistance and Cin put a zero
in the feedback factor near the 12 kHz crossover. Every crossing of doc/crossings.md (slow and cold, fast
and hot at 1.08 V, each MOS corner against the other passive corner, iref at 0.9 and 1.1) meets its
limits.

![gain response](plots/gain_response.png)

## Noise

The noise at ff is 0.29 uVrms over the limit with the extracted core and stays listed in signoff/pending.
At ff the extracted core's split is 5.15 uVrms for the input pair (flicker, gate current and thermal in
about equal parts of 2.4, 2.1 and 1.8 uVrms per device), 1.41 for each sink, 1.19 for each of the four
pseudo-resistor units and 1.8 for the mirror. doc/sizing.md records how the tail current and the sinks
were chosen with this split, and the model sweep of the pair's area.

![noise against gate area](plots/noise_vs_area.png)

## Layout

The OTA core is drawn from the kit's PCells (doc/layout.md), 7934 um2, with 348 fF of extracted wiring.

![layout of krespike_ota_core](plots/krespike_ota_core_layout.png)
