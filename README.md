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
                                vc <-- krespike_servo (replica of one input, held at vref)
 iref (1 uA PTAT, sunk) --> krespike_bias --> vbp, vbpc, vbn
                            krespike_midrail (rhigh divider, follower) --> vref (mid-rail)
```

## Results

All figures are from `signoff run signoff/krespikeamp.toml` on the schematic netlists, with the
electrode model in place and its resistors noiseless. No block is drawn yet. "n/r" means the bench ran
but gave no figure because its operating point fell back to a transient (doc/failures/ss_operating_point.md).

| row | limit | tt, 1.2 V, 37 C | ss, 1.08 V, 0 C | ff, 1.32 V, 70 C | status |
|---|---|---|---|---|---|
| gain (dB) | 39 to 41 | 39.81 | n/r | 39.92 | pending (ss) |
| lower corner (Hz) | at most 50 | 1.10 | n/r | 38.0 | pending (ss) |
| upper corner (kHz) | 5 to 8 | 5.99 | n/r | 6.57 | pending (ss) |
| input noise (uVrms) | at most 6 | 4.87 | n/r | 6.23 | unmet at ff, pending |
| THD at 4 mVpp (%) | at most 1 | 0.048 | n/r | 0.103 | pending (ss) |
| OTA phase margin (deg) | at least 55 | 120.1 | n/r | 119.6 | pending (ss) |
| follower phase margin (deg) | at least 55 | 72.8 | 74.5 | 71.8 | met |
| CMRR, worst of 30 samples (dB) | at least 50 | 79.7 of 29 | | | pending (one sample) |
| power (uW) | at most 45 | 19.6 | | | met |
| channel tone gain (dB) | 39 to 41 | 39.76 | | | met |
| channel spike gain (V/V) | 85 to 112 | 88.8 | n/r | 94.5 | pending (ss) |
| servo phase margin (deg) | at least 55 | 128.7 | n/r | 125.4 | pending (ss) |
| start-up drift, last second of 4 s (mV) | at most 1 | 0.003 | 0.18 | 0.032 | met |
| lower corner over 10 samples (Hz) | at most 50 | 2.0 | 0.9 of 1 | 39.0 | pending (ss) |
| model agreement, spike SNR, dynamic range | | | | | not built |

Every open item is listed with its reason in signoff/pending, which CI prints. The design notes are in
doc/: the datasheet (doc/datasheet.md), the sizing (doc/sizing.md), the design review (doc/design_review.rst)
and one note per design failure (doc/failures/).

## Set-up

The project needs these tools on PATH:

| tool | use |
|---|---|
| signoff | the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending |
| ngspice 45 | every bench, with the kit's OSDI models |
| IHP SG13G2 under $PDK_ROOT | models for sg13_lv MOS, cap_cmim and rhigh |
| python3 with the packages of requirements.txt | measurement code, model and tests |

```
make channel    # whole-channel transient at typical, with its figures
make test       # the project's tests (pytest)
```

More targets:

| target | what it runs |
|---|---|
| make noise CORNER=ss TEMP=0 | integrated input noise split per device and source, at any process and temperature |
| make bench BENCH=ac CORNER=ff TEMP=0 IREF=0.9 | any bench at any process, temperature and reference current |
| make devices | the single-device table at the three corners |
| make sizing | the model sweep and its plot (needs the device grid at ff) |
| make plots | the gain response plot of the datasheet |
| make signoff | `signoff run` on every configuration in signoff/ |

`make noise CORNER=ss TEMP=0` runs, but at ss the channel has no operating point yet, so it stops with
the fallback message.

CI runs `.ci/run`, which installs what it uses, runs `make test` and `signoff run` on every
configuration, and prints signoff/pending.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit per block, krespike_channel on top |
| benches/ | the sign-off decks, bench-only parts (electrode, reference current, multiplexer) and block checks |
| devices/ | single-device decks of the input pair and the mirror load |
| krespike/ | runner, measurement code, post scripts, device fits, noise model and sweep |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest tests and the planted faults (tests/faults/) |
| doc/ | datasheet, sizing, design review, failure notes and plots |
