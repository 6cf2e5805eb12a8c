# krespikeamp

krespikeamp is the recording channel of one site of an active neural probe on IHP SG13G2. It takes a
site electrode and a reference electrode, AC-coupled through 140 pF MIM capacitors, into a two-stage
Miller OTA closed in capacitive feedback for 40 dB (34 dB with gain_low high), and drives the probe's
site multiplexer from an output at mid-rail. The input pair is sized by closed-form integration of the
output noise power, after Noise Performance Design of CMOS Preamplifier for the Active Semiconductor
Neural Probe (Section II.2). Its main figure is 6 uVrms input-referred noise from 50 Hz to 5 kHz on a
1.2 V supply.

```
 site source --[electrode]--> electrode --+                              +--> out (multiplexer, 2 pF)
                                          |  krespike_input              |
 bath source --[electrode]--> reference --+  Cin, Cf1, switched Cf2,     |
                                          |  pseudo-resistors, sinks     |
                                          |     inp, inn         out     |
                                          +--> krespike_ota -------------+
                                          (drawn krespike_ota_core,
                                           second stage, Cc, switched Cc2)
 gain_low (1 for 34 dB) --> krespike_input, krespike_ota
                           vc, vpr <-- krespike_servo (replica of one input held at vref, pseudo-resistor bias)
 iref (1 uA PTAT, sunk) --> krespike_bias --> vbp, vbpc, vbn
                            krespike_midrail (rhigh divider, follower) --> vref (mid-rail)
```

## Results

Every figure is from one run, `signoff run signoff/krespikeamp.toml` at commit c33376a, which ended
SIGNOFF OPEN with only the site multiplexer's, sequencer's and flow's rows open (not built yet). The OTA
core is simulated from its extracted layout and the other blocks from their schematics, with the
electrode model in place and its resistors noiseless. The model column is the model bench of the same
run. Mismatch rows give the worst of their fixed-seed samples. Corners are tt (1.2 V, 37 C), ss
(1.08 V, 0 C) and ff (1.32 V, 70 C).

| row | limit | tt | ss | ff | model (tt / ss / ff) | status |
|---|---|---|---|---|---|---|
| gain, 40 dB (dB) | 39 to 41 | 40.01 | 39.88 | 40.15 | | met |
| gain, 34 dB (dB) | 33 to 35 | 34.03 | 33.89 | 34.18 | | met |
| lower corner, 40 / 34 dB (Hz) | at most 50 | 14.8 / 7.4 | 13.3 / 6.6 | 17.2 / 8.6 | | met |
| upper corner, 40 / 34 dB (kHz) | 5 to 8 | 6.28 / 6.32 | 5.81 / 5.84 | 6.83 / 6.87 | | met |
| input noise, worst of 1.08, 1.2, 1.32 V, 40 / 34 dB (uVrms) | at most 6 | 4.83 / 4.84 | 4.46 / 4.46 | 5.40 / 5.41 | 4.76 / 4.39 / 5.27 (nominal supply) | met |
| model against transistor noise (dB) | -1 to 1 | -0.12 | -0.12 | -0.11 | | met |
| spike SNR, stretch | at least 5 | | | | 16.4 / 19.6 / 13.1 | met |
| dynamic range (dB), stretch | at least 50 | | | | 55.1 / 54.6 / 55.5 | met |
| THD, 4 mVpp at 40 dB / 8 mVpp at 34 dB (%) | at most 1 | 0.135 / 0.091 | 0.142 / 0.103 | 0.127 / 0.087 | | met |
| OTA phase margin, 40 / 34 dB (deg) | at least 55 | 122.9 / 121.0 | 125.9 / 123.5 | 119.9 / 119.5 | | met |
| follower phase margin (deg) | at least 55 | 72.8 | 74.5 | 71.8 | | met |
| servo phase margin (deg) | at least 55 | 121.1 | 125.0 | 118.5 | | met |
| CMRR, worst of 30 samples (dB) | at least 50 | 78.8 | | | | met |
| power (uW) | at most 45 | 14.7 | | | | met |
| channel tone gain (dB) | 39 to 41 | 39.91 | | | | met |
| channel spike gain (V/V) | 85 to 112 | 97.7 | 96.2 | 98.5 | | met |
| start-up drift, last second of 4 s (mV) | at most 1 | 0.15 | 0.38 | 0.24 | | met |
| lower corner, worst of 10 samples (Hz) | at most 50 | 16.3 | 15.5 | 17.9 | | met |
| output offset, worst of 10 samples (mV) | within 130, 70, 150 | -11.0 | -7.2 | -16.8 | | met |
| THD, worst of 10 samples (%) | at most 1 | 0.140 | 0.153 | 0.131 | | met |
| gain change, settle over five tau_L, worst of 10 samples | at most 1 | 0.039 | 0.006 | 0.101 | | met |

The worst noise point is ff at 1.08 V, 5.404 uVrms, against a target of 5.4 and the limit of 6. The
drawn core passes its own sign-off (`signoff run signoff/krespike_ota_core.toml`: zero DRC errors, LVS
match, and the planted layout fault is caught), and the channel's two planted circuit faults are caught,
one of which moves the model's noise figure. The all-schematic netlist finds no operating point of its
own at two ss mismatch samples, which its three ss sample rows therefore lack (listed in signoff/pending,
doc/failures/ss_schematic_sample.md). The design notes are in doc/: the datasheet (doc/datasheet.md,
with the gain setting's blanking times, area and noise efficiency), the sizing (doc/sizing.md), the
layout (doc/layout.md), the crossings (doc/crossings.md), the THD sweep (doc/thd_sweep.md), the design
review (doc/design_review.rst) and one note per design failure (doc/failures/).

## Set-up

The project needs these tools on PATH:

| tool | use |
|---|---|
| signoff | the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending |
| ngspice 45 | every bench, with the kit's OSDI models |
| IHP SG13G2 under $PDK_ROOT | models for sg13_lv MOS, cap_cmim and rhigh |
| python3 with the packages of requirements.txt | measurement code, model, layout rules and tests |
| KLayout with Python | the drawn core, from the kit's PCells |

```
make channel    # whole-channel transient at typical, with its figures
make test       # the project's tests (pytest)
```

More targets:

| target | what it runs |
|---|---|
| make noise CORNER=ss TEMP=0 | integrated input noise split per device and source, at any process and temperature |
| make model CORNER=ss TEMP=0 | the model bench outside sign-off (schematic): noise and its parts against the transistors, spike SNR, dynamic range |
| make thd-sweep | THD against amplitude at the three corners against the model's cubic, into doc/thd_sweep.md (outside CI) |
| make bench BENCH=ac CORNER=ff TEMP=0 IREF=0.9 GAIN_LOW=1 | any bench at any process, temperature, reference current and gain setting (schematic) |
| make devices | the single-device table at the three corners |
| make sizing | the model sweep and its plot (needs the device grid at ff) |
| make plots | the datasheet's curves (krespike.noisedensity, schematic, and krespike.curves, extracted core), into doc/plots/ |
| make layout | the OTA core's GDS in build/layout/ (never committed) |
| make pex | `signoff extract` of the drawn core |
| make rules | LU.b and the wide-line spacing rules measured on the drawn core |
| make crossings | each block's shortest bench at the crossings, both gain settings, extracted core, outside CI, into doc/crossings.md |
| make electrodes | gain and f_H against the site electrode, the local reference and CMRR with the shared reference, extracted core, outside CI, into doc/electrodes.md |
| make area | the channel's area: drawn core from its GDS, capacitors from their sizes, the rest estimated |
| make signoff | `signoff run` on every configuration in signoff/ |

CI runs `.ci/run`, which installs what it uses, runs `make test`, builds the layout and measures its
rules, runs `signoff run` on every configuration, and prints signoff/pending.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit per block, krespike_channel on top |
| layout/ | the KLayout script that draws the OTA core |
| benches/ | the sign-off decks, bench-only parts (electrode, reference current, multiplexer) and block checks |
| devices/ | single-device decks of the input pair and the mirror load |
| krespike/ | runner, measurement code, post scripts, device fits, noise model and its bench, sweeps and plot generators |
| signoff/ | the configurations (channel, drawn core), the locked limits and the pending list |
| tests/ | pytest tests and the planted faults (tests/faults/) |
| doc/ | datasheet, sizing, design review, failure notes and plots |
