# krespikeamp

krespikeamp is the recording channel of one site of an active neural probe on IHP SG13G2. It takes a
site electrode and the probe's shared reference electrode, AC-coupled through 140 pF MIM capacitors,
into a two-stage Miller OTA closed in capacitive feedback for 40 dB (34 dB with gain_low high), and
drives the probe's site multiplexer from an output at mid-rail. Its band is the amplifier's own, with
the upper corner at gm1 beta / (2 pi Cc). The input pair is sized by closed-form integration of the
output noise power, after Noise Performance Design of CMOS Preamplifier for the Active Semiconductor
Neural Probe (Section II.2). Its main figure is 6 uVrms input-referred noise from 50 Hz to 5 kHz on a
1.2 V supply.

```
 site source --[electrode]--> electrode --+                              +--> out (multiplexer, 2 pF)
                                          |  krespike_input              |
 bath source --[shared ref]--> reference -+  Cin, Cf1, switched Cf2,     |
                                          |  pseudo-resistors, sinks     |
                                          |     inp, inn         out     |
                                          +--> krespike_ota -------------+
                                          (drawn krespike_ota_core, and drawn
                                           krespike_ota_stage2: second stage,
                                           Cc, switched Cc2)
 gain_low (1 for 34 dB) --> krespike_input, krespike_ota
 settle, settle_inn --> krespike_settle_drive --> settle gates (inp to vref, inn to the tap) in krespike_input
 ztest, zpark, zsel --> Cz selector in krespike_input --> 0.5 pF Cz into the electrode node (impedance check)
                           vc, vpr <-- krespike_servo (replica of one input held at vref, pseudo-resistor bias)
 iref (1 uA PTAT, sunk) --> krespike_bias --> vbp, vbpc, vbn
                            krespike_midrail (rhigh divider, follower) --> vref (mid-rail)
                            krespike_foot_follower (follows vref) --> vfoot (tap dividers' foot)
```

Eight channels make krespike_array, behind one site multiplexer (krespike_mux) on one line to the
probe's ADC, with shared bias, servo and mid-rail and a second mid-rail for the line's reset level. A
small sequencer in SystemVerilog (rtl/krespike_sequencer.sv) closes one site's gate a slot, eight clock
periods of 625 ns, so each site is sampled at 25 kS/s. The array bench runs the whole array for 2 ms
with every analog block as transistors, the OTA core extracted in all eight sites and the sequencer's
RTL acting through ngspice's d_cosim and Icarus. The datasheet's "Site multiplexer" section gives its
ports, timing and figures.

Every site has two modes that recording instruments have. Settle closes two transmission gates in
parallel with the pseudo-resistors after an artefact, and the sequencer holds it under reset, for eight
frames after a gain change (inn alone) and while settle_req is high. The impedance check drives a
1 kHz tone through a 0.5 pF Cz into the chosen site's electrode and reads it through the channel. The
datasheet's "Modes" section gives their ports, timing and figures.

## Results

Every figure is from one run, `signoff run signoff/krespikeamp.toml` at commit da7e767 in CI on a clean
clone with an empty HOME, which ended SIGNOFF PASS (52 of 52 rows, 4 of 4 faults caught). The OTA core
is simulated from its extracted layout and the other blocks from their schematics, the second stage too
(signoff/pending), in the channel
benches and in all eight sites of the array benches. The site electrode model drives the site input and
the probe's shared reference (the same model with every resistance divided and every capacitance
multiplied by 1000) the reference input, both with noiseless resistors. The CMRR row alone has the site
model on both inputs. The model column is the model bench of the same run. Mismatch rows give the worst
of their fixed-seed samples. Corners are tt (1.2 V, 37 C), ss (1.08 V, 0 C) and ff (1.32 V, 70 C).

| row | limit | tt | ss | ff | model (tt / ss / ff) | status |
|---|---|---|---|---|---|---|
| gain, 40 / 34 dB (dB) | 39 to 41, 33 to 35 | 39.86 / 33.88 | 39.85 / 33.86 | 39.86 / 33.88 |  | met |
| lower corner, 40 / 34 dB (Hz) | at most 50 | 13.1 / 6.7 | 11.8 / 6.1 | 15.4 / 7.9 |  | met |
| upper corner, 40 / 34 dB (kHz) | 5 to 8 | 6.28 / 6.37 | 5.73 / 5.79 | 6.92 / 7.03 | 6.29 / 5.71 / 6.99 (gm1 beta / 2 pi Cc) | met |
| upper corner, site sealing at 10 / 300 kOhm (kHz) | 5 to 8 | 6.27 / 6.27 | 5.72 / 5.72 | 6.91 / 6.90 |  | met |
| gain, site double layer at 0.5 nF (dB) | 39 to 41 | 39.79 | 39.78 | 39.79 |  | met |
| input noise, worst of 1.08, 1.2, 1.32 V, 40 / 34 dB (uVrms) | at most 6 | 4.80 / 4.81 | 4.44 / 4.45 | 5.34 / 5.35 | 4.72 / 4.37 / 5.21 (nominal supply) | met |
| model against transistor noise (dB) | -1 to 1 | -0.13 | -0.13 | -0.12 |  | met |
| spike SNR, stretch | at least 5 | | | | 16.7 / 19.8 / 13.4 | met |
| dynamic range (dB), stretch | at least 50 | | | | 54.8 / 54.0 / 55.6 | met |
| THD, 4 mVpp at 40 dB / 8 mVpp at 34 dB (%) | at most 1 | 0.145 / 0.093 | 0.160 / 0.110 | 0.136 / 0.085 |  | met |
| OTA phase margin, 40 / 34 dB (deg) | at least 55 | 86.9 / 86.9 | 87.1 / 87.2 | 86.8 / 86.7 |  | met |
| OTA phase margin with settle held, 40 / 34 dB (deg) | at least 55 | 67.3 / 77.6 | 72.0 / 80.3 | 60.7 / 73.6 |  | met |
| follower phase margin, 2 / 45 / 162 pF (deg) | at least 55 | 83.0 / 77.5 / 64.6 | 82.2 / 76.5 / 63.4 | 83.4 / 77.9 / 64.9 |  | met |
| vref / vfoot follower phase margin in the array, settle held (deg) | at least 55 | 68.4 / 64.0 | 75.4 / 61.6 | 67.4 / 65.7 |  | met |
| servo phase margin (deg) | at least 55 | 125.8 | 129.6 | 123.3 |  | met |
| CMRR, worst of 30 samples (dB) | at least 50 | 76.0 |  |  |  | met |
| power (uW) | at most 45 | 21.0 |  |  |  | met |
| channel tone gain (dB) | 39 to 41 | 39.85 |  |  |  | met |
| channel spike gain (V/V) | 85 to 112 | 95.4 | 97.8 | 96.3 |  | met |
| start-up drift, last second of 4 s (mV) | at most 1 | 0.01 | 0.10 | 0.06 |  | met |
| lower corner, worst of 10 samples (Hz) | at most 50 | 15.1 | 14.1 | 16.6 |  | met |
| output offset, worst of 10 samples (mV) | within 130, 70, 150 | 16.1 | 11.9 | -15.0 | | met |
| THD, worst of 10 samples (%) | at most 1 | 0.155 | 0.169 | 0.142 |  | met |
| gain change, settle over five tau_L, worst of 10 samples | at most 1 | 0.064 | 0.007 | 0.120 |  | met |
| settle recovery after a 100 mV, 1 ms site step, 40 / 34 dB (ms) | at most 1 | 0.18 / 0.21 | 0.26 / 0.30 | 0.14 / 0.16 |  | met |
| gain change with settle_inn near the offset budget, worst edge (ms) | at most 1 | 0.16 | 0.25 | 0.12 |  | met |
| impedance check error, site / 0.5 nF / 2 nF double layer (%) | at most 15 | 1.1 / 1.6 / 0.9 | 8.6 / 8.1 / 8.9 | 11.0 / 11.5 / 10.8 |  | met |
| array, site 0's tone rebuilt from its samples (dB) | 39 to 41 | 39.87 |  |  |  | met |
| array, gain farthest from 40 dB over the eight sites (dB) | 39 to 41 | 39.60 | 39.52 | 39.65 |  | met |
| array, crosstalk, site 3 driven, worst quiet victim (dB) | at most -60 | -73.3 | -71.7 | -76.1 |  | met |
| array, least gap between gates (ns) | at least 100 | 312.3 | 312.3 | 312.4 |  | met |
| array, power per site (uW) | at most 8 | 7.71 |  |  |  | met |
| array, site 0's noise with sampling's folding, an estimate (uVrms) | at most 6 | 5.05 | 4.65 | 5.58 |  | met |
| sequencer testbench failures / reset test unknown outputs | 0 | 0 / 0 | | | | met |
| sequencer flow: route violations / slack slow / slack fast (ns) | 0, at least 0 | 0 / 0.349 / 0.115 | | | | met |

The worst noise point of the nine is ff at 1.08 V, 5.345 uVrms at 40 dB and 5.348 uVrms at 34 dB,
against a target of 5.4 and the limit of 6, with the settle gates' leakage in place. The drawn core
passes its own sign-off (`signoff run signoff/krespike_ota_core.toml`: zero DRC errors, LVS match, and
the planted layout fault is caught), and the channel's three planted circuit faults and the sequencer's
planted logic fault are caught, and so is the drawn second stage's planted LVS fault in its own sign-off
(`signoff run signoff/krespike_ota_stage2.toml`, SIGNOFF PASS, DRC with the recommended rules clean). The
array bench took 36.8 minutes at its longest corner and the quiet-victim bench 30.5, all corners side by
side, and the whole of CI 39 minutes on 8 cores, with 279 minutes of bench time in all (139 on two
cores), over the aim of 30 minutes. The circuit is not the cause: on the same machine, the first 400 us
of array_crosstalk at tt took 438 s with the foot follower and 442 s with the dividers' feet on vref.

Four items stay open in signoff/pending. The site holds 200,201 um2 of MIM, over its budget under the
kit's MIM.gR, and the rows simulate the drawn second stage from its schematic, because with either the
units of Cin that would fit the budget or the stage extracted, array_noise loses its released operating
point (doc/failures/array_noise_released_point.md). The all-schematic netlist finds no operating point of its own at
two ss mismatch samples, which its three ss sample rows therefore lack
(doc/failures/ss_schematic_sample.md). The array bench on the flow's gate netlist of the sequencer
(make array-gates, outside CI) stopped with 'timestep too small' 78 us into its 2 ms (doc/array_gates.md).
The mid-rail block draws 5.76 uA at tt, over its budget of 3 uA in the architecture, and the foot
follower that takes the tap dividers' returns off vref draws 1.46 uA more (doc/blocks/bias_midrail.md).
The array's pairwise crosstalk figure, each of eight simultaneous tones fitted in every other site, is
printed and not held; it reads -50.9 to -52.5 dB because tones 100 to 150 Hz apart are not resolved in
the 1.35 ms record (datasheet, Site multiplexer).
The design notes are in doc/: the datasheet (doc/datasheet.md, with both electrode models, the band
against the site electrode, the local reference, the gain setting's blanking times, the site
multiplexer, the modes, area and noise efficiency), the sizing (doc/sizing.md), the layout
(doc/layout.md), the crossings (doc/crossings.md, every case met), the electrode sweep
(doc/electrodes.md), the THD sweep (doc/thd_sweep.md), the design review (doc/design_review.rst) and one
note per design failure (doc/failures/).

## Set-up

The project needs these tools on PATH:

| tool | use |
|---|---|
| signoff | the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending |
| ngspice 45 | every bench, with the kit's OSDI models |
| IHP SG13G2 under $PDK_ROOT | models for sg13_lv MOS, cap_cmim and rhigh |
| python3 with the packages of requirements.txt | measurement code, model, layout rules and tests |
| KLayout with Python | the drawn core and second stage, from the kit's PCells and standard cells |
| Icarus Verilog 13 (iverilog, vvp, and ngspice's ivlng) | the sequencer's testbench and reset test, and its RTL inside the array bench through d_cosim |
| OpenROAD flow scripts at $FLOW_HOME, with Yosys (read_slang) and OpenROAD | the sequencer's place and route |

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
| make recovery | recovery from a site step against out's offset, with and without settle, tt, extracted core, outside CI, into doc/plots/settle_recovery.png |
| make layout | the GDS of the OTA core and of the second stage in build/layout/ (never committed) |
| make pex | `signoff extract` of both drawn leaves |
| make rules | LU.b and the wide-line spacing rules measured on both drawn leaves |
| make crossings | each block's shortest bench at the crossings, both gain settings, extracted core, outside CI, into doc/crossings.md |
| make electrodes | gain and f_H against the site electrode, the local reference and CMRR with the shared reference, extracted core, outside CI, into doc/electrodes.md |
| make area | the channel's area (drawn core from its GDS, capacitors from their sizes, the rest estimated), and the MIM of a site and of the array against the kit's MIM.g and MIM.gR; exits 1 while the site is over its budget |
| make sequencer | the sequencer's testbench and its reset test in Icarus, printing failures and unknown_outputs |
| make flow | the sequencer through the kit's stock OpenROAD flow into build/flow: routing violations and worst slack at the slow and fast corners |
| make cosim | the sequencer's RTL compiled for the array bench's d_cosim (build/cosim/) |
| make timing | one slot of the multiplexer from the RTL, into doc/plots/slot_timing.png |
| make array-gates | the array bench at tt with the flow's gate netlist of the sequencer in the kit's standard cells, outside CI, into doc/array_gates.md |
| python3 -m krespike.gatenetlist NETLIST -o OUT.sp | the flow's gate netlist (6_final.v) as a SPICE subcircuit of the kit's standard cells |
| make signoff | `signoff run` on every configuration in signoff/ |

CI runs `.ci/run`, which installs what it uses, runs `make test`, builds the layout and measures its
rules, compiles the sequencer for d_cosim, runs `signoff run` on every configuration, and prints
signoff/pending.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit per block, krespike_channel and krespike_array on top |
| rtl/ | the sequencer in SystemVerilog, with its testbench and reset test in rtl/tb/ |
| constraint/ | the sequencer's SDC |
| flow/ | the sequencer's OpenROAD flow configuration and its slack script |
| layout/ | the KLayout scripts that draw the OTA core and the second stage, and their shared helpers |
| benches/ | the sign-off decks, bench-only parts (electrode, reference current, multiplexer) and block checks |
| devices/ | single-device decks of the input pair and the mirror load |
| krespike/ | runner, measurement code, post scripts, device fits, noise model and its bench, sweeps and plot generators |
| signoff/ | the configurations (channel and array, and one for each drawn leaf), the locked limits and the pending list |
| tests/ | pytest tests and the planted faults (tests/faults/) |
| doc/ | datasheet, sizing, design review, failure notes and plots |
