# krespikeamp

krespikeamp is the recording channel of one site of an active neural probe on IHP SG13G2. It takes a
site electrode and a reference electrode, AC-coupled through 100 pF MIM capacitors, into a two-stage
Miller OTA closed in capacitive feedback for 40 dB, and drives the probe's site multiplexer from an
output at mid-rail. The input pair is sized by closed-form integration of the output noise power, after
Noise Performance Design of CMOS Preamplifier for the Active Semiconductor Neural Probe (Section II.2).
Its main figure is 6 uVrms input-referred noise from 50 Hz to 5 kHz on a 1.2 V supply.

```
 site source --[electrode]--> electrode --+                              +--> out (multiplexer, 2 pF)
                                          |  krespike_input              |
 bath source --[electrode]--> reference --+  Cin, Cf, pseudo-resistors,  |
                                          |  PMOS gate-current sinks     |
                                          |     inp, inn         out     |
                                          +--> krespike_ota -------------+
                                          (drawn krespike_ota_core,
                                           second stage and Cc)
                           vc, vpr <-- krespike_servo (replica of one input held at vref, pseudo-resistor bias)
 iref (1 uA PTAT, sunk) --> krespike_bias --> vbp, vbpc, vbn
                            krespike_midrail (rhigh divider, follower) --> vref (mid-rail)
```

## Results

Every figure is from one run of each netlist at commit 2907be0, with the electrode model in place and its
resistors noiseless. "Extracted" is `signoff run signoff/krespikeamp.toml` (SIGNOFF PASS), where the OTA
core is simulated from its extracted layout and the other blocks from their schematics. "Schematic" is
`signoff sim signoff/krespikeamp.toml BENCH --schematic` for each bench, where every block is schematic.
"Model" is the model bench of the same runs, whose parameters come from block simulations of that netlist
at that corner. Mismatch rows give the worst of their fixed-seed samples.

| row | limit | tt, 1.2 V, 37 C | ss, 1.08 V, 0 C | ff, 1.32 V, 70 C | model, extracted (tt / ss / ff) | status |
|---|---|---|---|---|---|---|
| gain (dB), extracted / schematic | 39 to 41 | 39.93 / 39.93 | 39.82 / 39.82 | 40.04 / 40.04 | | met |
| lower corner (Hz) | at most 50 | 19.7 / 19.9 | 17.8 / 18.0 | 22.7 / 22.3 | | met |
| upper corner (kHz) | 5 to 8 | 6.52 / 6.52 | 6.02 / 6.02 | 7.11 / 7.11 | | met |
| input noise (uVrms) | at most 6 | 5.14 / 5.22 | 4.64 / 4.66 | 5.91 / 6.12 | 5.06 / 4.57 / 5.83 | met (extracted) |
| model against transistor noise (dB) | -1 to 1 | -0.13 / -0.12 | -0.14 / -0.13 | -0.12 / -0.10 | | met |
| spike SNR, stretch | at least 5 | | | | 14.2 / 17.7 / 10.4 | met |
| dynamic range (dB), stretch | at least 50 | | | | 54.4 / 54.1 / 54.7 | met |
| THD at 4 mVpp (%) | at most 1 | 0.150 / 0.149 | 0.156 / 0.156 | 0.145 / 0.145 | | met |
| OTA phase margin (deg) | at least 55 | 122.4 / 122.6 | 123.4 / 123.6 | 120.9 / 121.1 | | met |
| follower phase margin (deg) | at least 55 | 72.8 / 72.8 | 74.5 / 74.5 | 71.8 / 71.8 | | met |
| servo phase margin (deg) | at least 55 | 116.6 / 116.6 | 119.2 / 119.3 | 116.2 / 116.1 | | met |
| CMRR, worst of 30 samples (dB) | at least 50 | 70.9 / 70.1 | | | | met |
| power (uW) | at most 45 | 14.7 / 14.7 | | | | met |
| channel tone gain (dB) | 39 to 41 | 39.83 / 39.83 | | | | met |
| channel spike gain (V/V) | 85 to 112 | 95.2 / 95.5 | 94.8 / 95.2 | 95.6 / 95.0 | | met |
| start-up drift, last second of 4 s (mV) | at most 1 | 0.10 / 0.04 | 0.11 / 0.02 | 0.45 / 0.09 | | met |
| lower corner, worst of 10 samples (Hz) | at most 50 | 20.6 (extracted) | 19.1 (extracted) | 23.2 (extracted) | | met |
| output offset, worst of 10 samples (mV) | within 130, 70, 150 | -9.0 / -6.4 | -4.7 / not measured | -17.3 / -17.4 | | met (extracted) |
| THD, worst of 10 samples (%) | at most 1 | 0.154 (extracted) | 0.163 (extracted) | 0.147 (extracted) | | met |

The schematic's ss sample rows are not measured, because sample 2 of the all-schematic netlist has a
false operating point that the benches' own check rejects (doc/failures/ss_schematic_sample.md, listed
in signoff/pending). The drawn core passes its own sign-off (`signoff run signoff/krespike_ota_core.toml`:
zero DRC errors, LVS match, gm1 of 28.8 to 29.1 uS, and the planted layout fault is caught). Both planted
circuit faults are caught, and one of them moves the model's noise figure (signoff/krespikeamp.toml). The
design notes are in doc/: the datasheet (doc/datasheet.md), the sizing (doc/sizing.md), the layout
(doc/layout.md), the crossings (doc/crossings.md), the THD sweep (doc/thd_sweep.md), the design review
(doc/design_review.rst) and one note per design failure (doc/failures/).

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
| make bench BENCH=ac CORNER=ff TEMP=0 IREF=0.9 | any bench at any process, temperature and reference current |
| make devices | the single-device table at the three corners |
| make sizing | the model sweep and its plot (needs the device grid at ff) |
| make plots | the datasheet's curves (krespike.noisedensity and krespike.curves), into doc/plots/ |
| make layout | the OTA core's GDS in build/layout/ (never committed) |
| make pex | `signoff extract` of the drawn core |
| make rules | LU.b and the wide-line spacing rules measured on the drawn core |
| make crossings | each block's shortest bench at the crossings, outside CI, into doc/crossings.md |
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
