# krespikeamp datasheet

krespikeamp amplifies the signal of one electrode site by 40 dB from about 1 Hz (38 Hz at ff) to 6 kHz
and drives the site multiplexer from an output at mid-rail. The site electrode and the reference
electrode are AC-coupled through 100 pF cap_cmim capacitors into a two-stage Miller OTA with a PMOS
input pair. Feedback capacitors of 0.90 pF set the gain, and pseudo-resistors set the DC of both inputs.
The output is out - vref = (Cin / Cf) (electrode - reference), with no inversion.

Every figure below is schematic, from `signoff run signoff/krespikeamp.toml` unless another run is
named. No block is drawn or extracted yet.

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
| krespike_input | 2 x 100 pF Cin, 2 x 0.90 pF Cf, two four-stage antiparallel PMOS pseudo-resistors, two PMOS gate-current sinks | pA |
| krespike_ota | PMOS pair 125u/4u (500 um2 each) in weak inversion, NMOS mirror 8u/40u, 120u/2u tail, NMOS second stage with a cascoded PMOS source, 8.4 pF Miller capacitor | 8 uA |
| krespike_servo | half-size replica of one input, its sink and a 2 pF integrating node, weak-inversion amplifier driving vc | 1.25 uA |
| krespike_bias | cascoded PMOS diode for iref, vbpc and vbn branches | 4.2 uA with iref |
| krespike_midrail | 2 x 600 kOhm rhigh, 1.5 pF tap filter, NMOS-input follower with 3 pF at vref | 2.0 uA |

## Differences from the published design

- The band is set by the closed loop. The upper corner is f_H = beta gm1 / (2 pi Cc) with
  beta = Cf / (Cin + Cf + Cp), so gain holds across corners, where the paper set its band with the
  open-loop dominant pole.
- The flicker coefficients are refitted from SG13G2 single-device benches (doc/devices.md). The pair's
  K is about 1.0e-23 V2 F and the mirror's about 4e-24 V2 F, with alpha of 1.0.
- The thin gate oxide of sg13_lv leaks about 115 pA per input at ff (device grid, 500 um2 at 2 uA, drain
  at 0.4 V). PMOS sinks carry this current out of the
  inputs, set by a servo that holds a replica input at vref, so the pseudo-resistors carry only the
  residual. The gate current's noise is the third term of the area trade, which caps the pair at
  500 to 1000 um2 and puts Cin at 100 pF.

## Performance

| figure | tt, 1.2 V, 37 C | ff, 1.32 V, 70 C | unit |
|---|---|---|---|
| gain at 1 kHz | 39.81 | 39.92 | dB |
| lower corner | 1.10 | 38.0 | Hz |
| upper corner | 5.99 | 6.57 | kHz |
| upper corner at iref 0.9 / 1.1 of nominal | 5.69 / 6.27 | 6.23 / 6.88 | kHz |
| input noise, 50 Hz to 5 kHz | 4.87 | 6.23 | uVrms |
| THD at 4 mVpp, 1 kHz | 0.048 | 0.103 | % |
| OTA loop phase margin | 120.1 | 119.6 | deg |
| follower loop phase margin | 72.8 | 71.8 | deg |
| servo loop phase margin | 128.7 | 125.4 | deg |
| CMRR at 1 kHz, worst of 29 samples | 79.7 | | dB |
| supply power, iref included | 19.6 | | uW |
| tone gain and spike gain in the channel transient | 39.76 and 88.8 | 39.92 and 94.5 | dB, V/V |
| input shift and output offset at the operating point | -9.4 and -24.9 | -15.7 and -6.6 | mV |
| tail Vsd | 0.28 | 0.42 | V |

The upper corner at both ends of the iref tolerance comes from `make bench BENCH=ac CORNER=tt IREF=0.9`
and its three siblings, outside CI.

At ss, 1.08 V and 0 C the channel has no DC operating point in ngspice yet, so only the follower loop
(74.5 deg) and the start-up run (inputs settle within 3.5 mV of vref, output drift 0.18 mV in the last
second of 4 s) give figures there. The noise at ff is 0.23 uVrms over the limit after three recorded
attempts (doc/sizing.md).

![gain response](plots/gain_response.png)

## Noise

At ff each input device contributes 3.66 uVrms (gate current 2.40, flicker 2.41, thermal 1.35), each sink
2.16 and each mirror device 0.95. The model sweep of doc/sizing.md shows the area trade at ff.

![noise against gate area](plots/noise_vs_area.png)
