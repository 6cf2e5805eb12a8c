# krespikeamp datasheet

krespikeamp amplifies the signal of one electrode site by 40 dB, or by 34 dB with gain_low high, from
about 13 Hz to 6.3 kHz, and drives the site multiplexer from an output at mid-rail. The site electrode
and the probe's shared reference electrode are AC-coupled through 140 pF cap_cmim capacitors into a
two-stage Miller OTA with a PMOS input pair. Feedback capacitors of 1.37 pF set the gain, a 7.4 pF
Miller capacitor sets the upper corner, and bias-tracked PMOS pseudo-resistors set the DC level of both
inputs. The output is out - vref = (Cin / Cf) (electrode - reference), with no inversion. The input
noise over 50 Hz to 5 kHz is 5.35 uVrms at worst (ff, 70 C, 1.08 V, 5.341 at 40 dB and 5.351 at
34 dB) with the OTA core drawn and extracted.

## Ports

| port | direction | meaning |
|---|---|---|
| electrode | in | site electrode, AC-coupled |
| reference | in | reference electrode, AC-coupled, the probe's shared one |
| out | out | channel output, vref plus 100 (or 50) times the difference, into 2 pF through the multiplexer switch |
| vref | out | mid-rail, vdd / 2 |
| iref | in | reference current, 1 uA at 37 C, PTAT, within 10 %, sunk from the pin |
| gain_low | in | logic level, 0 for 40 dB and 1 for 34 dB |
| settle, settle_inn | in | logic levels, artefact recovery (Modes) |
| ztest, zpark, zsel | in | impedance check (Modes) |
| vdd, vss | supply | 1.08 to 1.32 V |

## Blocks

| block | contents | current at tt |
|---|---|---|
| krespike_input | 2 x 140 pF Cin, 2 x 1.37 pF Cf1, 2 x 1.37 pF Cf2 (the inn one switched from vref to out at 34 dB), two pseudo-resistor units per input gated from vpr, inn units on a tap at a tenth of out - vfoot (9 + 1 MOhm rhigh), two recovery units on inp, two PMOS gate-current sinks (2u/20u), four lv transmission gates and a kit inverter for the gain, two settle gates (inn's through 3.5 MOhm rhigh), Cz of 0.5 pF with its two-way selector and a dummy Cz on the reference input | nA |
| krespike_ota_core (drawn) | PMOS pair 200u/3u (600 um2 each, 16 fingers) in weak inversion in its own well on the common source, NMOS mirror 8u/40u, 60u/2u tail | 2 uA |
| krespike_ota_stage2 (drawn) | NMOS second stage at the mirror's density, cascoded PMOS source, 7.4 pF Miller capacitor Cc, 7.4 pF Cc2 switched in parallel at 34 dB and parked on vss at 40 dB, four lv transmission gates and a kit inverter | 2 uA |
| krespike_ota | the core and the second stage, joined at d1 | |
| krespike_servo | copy of one input device with copies of the mirror diode and of a sink, 2 pF integrating node, weak-inversion amplifier driving vc; a 1280-unit PMOS diode at vref fed 16 nA, whose gate is vpr | 2 uA |
| krespike_settle_drive | the settle gates' drives and complements, two kit inverters and a nor2 for inn; one a channel, one for the array's eight sites | |
| krespike_bias | cascoded PMOS diode for iref, vbpc and vbn branches | 4.2 uA with iref |
| krespike_midrail | 2 x 600 kOhm rhigh, 1.5 pF tap filter, two-stage follower (NMOS pair at 0.25 uA, PMOS output stage at 4 uA, 25 pF Miller capacitor) | 5.76 uA (over its 3 uA budget, doc/blocks/bias_midrail.md) |
| krespike_foot_follower | the mid-rail follower's pair, tail and mirror, PMOS output stage at 1 uA, 5 pF Miller capacitor; drives vfoot, the tap dividers' foot, from vref | 1.46 uA |

## Electrodes and band

The channel is specified with two electrode models around it. Both follow the equivalent circuit of the
electrode-electrolyte interface in Noise Performance Design of CMOS Preamplifier for the Active
Semiconductor Neural Probe (Figure 3): a sealing resistance to the bath, the double layer as Ce in
parallel with Re, and the spreading and line resistance, with a shunt to the substrate. That paper's
equation 4 gives the thermal noise of Rseal and Re. The benches make every electrode resistor noiseless,
so that .noise reports the channel alone, as the noise row asks.

| element | site electrode | shared reference electrode |
|---|---|---|
| sealing resistance Rseal | 100 kOhm | 100 Ohm |
| double layer Ce, parallel Re | 1 nF, 100 MOhm | 1 uF, 100 kOhm |
| spreading and line resistance | 10 kOhm | 10 Ohm |
| shunt to the substrate | 2 pF | 2 nF |
| impedance at 1 kHz | 193 kOhm | 193 Ohm |

The site electrode is the specification's electrode model, a coated site. The reference input sees the
probe's shared reference, one large electrode that every site's inn-side Cin hangs on. It is the site
model with every resistance divided by 1000 and every capacitance multiplied by 1000. Every bench uses
this pair, except the CMRR bench, which puts the site model on both inputs so that its row is the
channel's own rejection.

The upper corner is the amplifier's own, f_H = gm1 beta / (2 pi Cc) with beta = Cf1 / (Cin + Cf1 + Cf2
+ Cp). The reference electrode's impedance is small against that of Cin, so it adds no pole to the
gain-setting network, and the site electrode reaches only inp, which is not a virtual ground. gm1 is flat over the corners,
because the reference current is PTAT and the pair is in weak inversion, so f_H follows the MIM corner
through Cc. The model bench gives the amplifier's own corner from each corner's operating point (gm1 and
the noise gain at the channel's bias, Cc simulated with the corner's cap model), beside the ac bench's
f_H of the same sign-off run (CI at commit e4fc2cf, extracted core):

| corner | gm1 (uS) | 1 / beta | Cc (pF) | gm1 beta / (2 pi Cc) (kHz) | f_H, ac bench (kHz) |
|---|---|---|---|---|---|
| tt, 1.2 V, 37 C | 29.54 | 101.3 | 7.38 | 6.29 | 6.29 |
| ss, 1.08 V, 0 C | 29.45 | 101.2 | 8.12 | 5.71 | 5.74 |
| ff, 1.32 V, 70 C | 29.53 | 101.2 | 6.65 | 6.99 | 6.93 |

f_H equals the amplifier's own corner within 1 % at every corner, and the site electrode moves it by
under 0.5 % over its range (10 to 300 kOhm of sealing resistance, 0.5 to 2 nF of double layer). The gain
at 1 kHz moves by 0.1 dB with the double layer and by 0.01 dB with the sealing resistance.

![gain and f_H against the site electrode](plots/site_band.png)

| site electrode | gain, tt / ss / ff (dB) | f_H, tt / ss / ff (kHz) |
|---|---|---|
| Rseal 10 kOhm, Ce 1 nF | 39.87 / 39.86 / 39.86 | 6.28 / 5.73 / 6.92 |
| Rseal 100 kOhm, Ce 1 nF | 39.87 / 39.85 / 39.86 | 6.29 / 5.74 / 6.93 |
| Rseal 300 kOhm, Ce 1 nF | 39.86 / 39.85 / 39.86 | 6.28 / 5.73 / 6.91 |
| Rseal 100 kOhm, Ce 0.5 nF | 39.80 / 39.79 / 39.80 | 6.29 / 5.73 / 6.93 |
| Rseal 100 kOhm, Ce 2 nF | 39.90 / 39.89 / 39.89 | 6.29 / 5.74 / 6.93 |

The sweep is `make electrodes` (doc/electrodes.md, extracted core, 40 dB, outside sign-off, at commit
a49223e). The rows upper_corner_site_10k, upper_corner_site_300k and gain_site_0n5 hold the two ends
at every corner in sign-off (Results below).

With the one-stage mid-rail follower of the channel's first cut, the same sweep (commit 2549c5b) read
f_H 6 to 10 % higher at 300 kOhm than at 10 kOhm, and the gain at 1 kHz 0.15 dB higher than now. That
follower's output resistance at 0.5 to 2 kHz was about 117 kOhm, so the tap divider's return current
(out - vref over 10 MOhm) put about 1 % of out on vref (doc/failures/shared_vref_crosstalk.md). The
follower's second stage is the only change to the channel between the two sweeps, so the lift came
through vref, which reaches inp through the site electrode and Cin and inn through the shared reference,
unequally. That path was not simulated on its own.

With the reference current at 0.9 and 1.1 of nominal, f_H reads 5.23 kHz at ss and 7.57 kHz at ff with
the nominal site. With the site's sealing resistance at the same end of its range as well, ss at iref
0.9 with 10 kOhm reads 5.22 kHz and ff at iref 1.1 with 300 kOhm 7.54 kHz at 40 dB (7.66 kHz at 34 dB).
Over every crossing of doc/crossings.md (`make crossings` at commit a49223e) f_H stays within 5.22 to
7.69 kHz, 4.5 % above 5 kHz and 3.9 % under 8 kHz, the latter at ff, iref 1.1, 34 dB.

### Reference electrode

Every row holds for the probe's shared reference. A reference electrode with a larger series
resistance puts a pole back into the gain-setting network, and a smaller double layer forms a divider
with Cin. The rows still hold for a reference of at most 9 kOhm in series and at least 6 nF of double
layer, at 39.64 to 39.68 dB (33.64 to 33.71 dB at 34 dB) and f_H of 5.62 to 6.86 kHz in both settings
(doc/electrodes.md, commit a49223e).

Some users take another site's electrode as a local reference. No row holds that case, and it reads:

| local reference (site model on the reference input) | tt | ss | ff |
|---|---|---|---|
| gain at 1 kHz, 40 dB (dB) | 38.66 | 38.53 | 38.78 |
| f_H (kHz) | 4.58 | 4.25 | 4.98 |

Crosstalk between sites through a shared reference is a property of the electrodes. Each channel's
inn current flows through the reference's impedance Z_ref, which every other site sees through its own
Cin, so each aggressor reaches a victim at about Z_ref omega Cin. For -60 dB at 1 kHz with Cin at
140 pF, Z_ref must stay at or below 1.14 kOhm. The shared reference of the benches (193 Ohm at 1 kHz)
gives -75 dB.

### Common mode

The CMRR row is the channel's own rejection, with the site model on both inputs: 77.4 dB at worst over
30 mismatch samples at tt. On the probe the two electrodes differ, and the site electrode's 193 kOhm at
1 kHz against the capacitance at the site node (the Cin bottom plate and Cin in series with the Cf
copies at inp, about 5.7 pF once the lead's share, which the reference has too, is taken out) divides
the site's common mode where the reference's 193 Ohm does not. Common mode then reaches the output at
-43.2 dB of the differential gain at 1 kHz (cmrr bench with the shared reference, tt, nominal models,
`make electrodes` at commit a49223e). That conversion is set by the electrodes, and a bath common mode
of 1 mV at 1 kHz reads as about 7 uV at the site.

## Gain setting

At 34 dB the far plate of Cf2 moves from vref to out, so the feedback capacitance on inn doubles and
the gain halves. inn sees the same capacitance in both settings, so its pseudo-resistor pole and the
noise gain do not move, and inp carries a matching Cf2 to vref so that both inputs stay alike for
CMRR. The feedback factor doubles with the gain step, so Cc2 doubles the Miller capacitance and f_H
stays where it was. Every gain switch is a kit lv transmission gate on a driven node (out, vref, vss and
the plates of Cf2 and Cc2), never on inp or inn, and each block makes its own complement of gain_low
with the kit's sg13g2_inv_1. The settle gates (Modes) are the only switches on inp and inn.

A gain change conserves the charge on inn. out - vref jumps by about half its DC offset going to
34 dB and by about the whole offset going back to 40 dB, and only the tap units pull it back, with
tau_L = 1 / (2 pi f_L) of the setting entered. Each edge also kicks out for 1 to 2 us, as Cc2's plate
moves between vss and out, and that kick is back within 10 mV of its level well inside the blanking time.
Readings after a change must be blanked:

| setting entered | blanking time | longest five tau_L near the offset budget (tt / ss / ff) | longest settle to 10 mV there |
|---|---|---|---|
| 34 dB | 170 ms | 160 / 161 / 136 ms | 52 ms |
| 40 dB | 85 ms | 83 / 82 / 70 ms | 41 ms |

These come from the gain_change bench with a bench current into inn that puts out within 92 to 95 % of
its offset budget on either side (`signoff sim signoff/krespikeamp.toml gain_change --corner C --samples
0 --at inn_current=I`, extracted core, commit 1a06acd with the reference electrode's parameters of
8de45d6, which leave its values as they are, outside CI), with out at -120 and +122 mV at tt, -64 and
+65 mV at ss, and -142 and +140 mV at ff. Out settled within 0.54 of five tau_L in each of them. Five
tau_L is longest with a negative offset, because f_L falls with it, and it grew by 9 to 15 % when Cf
went from 1.2 to 1.37 pF. Over the ten mismatch samples of the sign-off run at commit e4fc2cf, whose
offsets stay within 17 mV, out settles within 0.13 of five tau_L. The runs near the offset budget above
predate the mid-rail follower's second stage and were not repeated on it.

## Site multiplexer

krespike_array puts eight sites behind one site multiplexer on one line to the probe's ADC. Each site is
krespike_input and krespike_ota with its own gate. One krespike_bias, one krespike_servo (sixteen sinks
on one vc) and one krespike_midrail for vref serve all eight, and a second krespike_midrail holds the
line's reset level vline, decoupled by 160 pF. The sequencer (rtl/krespike_sequencer.sv) runs the
gates, and kit standard cells drive every gate.

```
 electrode0 -> [site 0: input, OTA] -- out0 --[gate 0]--+
   ...                                                  +-- line --> mux_out (probe ADC, 2 pF)
 electrode7 -> [site 7: input, OTA] -- out7 --[gate 7]--+--[reset gate]-- vline (second mid-rail)
 reference (shared by the eight inn-side Cin)
 clk, rst_n, gain_low_req, --> krespike_sequencer --> sel[7:0], line_reset, sample, frame, gain_low,
 settle_req, ztest_en,                                  settle, settle_inn --> krespike_settle_drive --> all sites
 ztest_site[2:0]                                        zsel[7:0] --> each site's Cz selector
 ztest, zpark --> every site's Cz selector
 iref --> bias, mid-rails and servo, shared --> vbp, vbpc, vbn, vref, vc, vpr to all eight sites
```

| port | direction | meaning |
|---|---|---|
| electrode0 to electrode7 | in | site electrodes, AC-coupled |
| reference | in | the probe's shared reference electrode |
| mux_out | out | the line, which the probe's ADC samples |
| sample | out | high in the first half of the last period of a slot, the ADC holds on its falling edge |
| frame | out | high during site 0's slot |
| clk | in | 1.6 MHz logic clock |
| rst_n | in | asynchronous reset, active low, released on clk |
| gain_low_req | in | 1 for 34 dB on every site, taken at the next frame start |
| settle_req, ztest, zpark, ztest_en, ztest_site[2:0] | in | settle and the impedance check (Modes) |
| vref, iref, vdd, vss | | as for the channel |

A slot is eight clock periods (5 us), so each site is sampled at 25 kS/s and a frame takes 40 us. Every
gate closes on a falling clock edge and opens on a rising one, so each handover leaves half a period
(312 ns) with no gate on the line. The reset gate is closed in the second half of period 1, the site's
gate from the middle of period 2 to the end of period 8, and the ADC holds 3.75 us after the gate
closed. gain_low_req passes two flip-flops and reaches gain_low at a frame start, so all eight sites
change together and never inside a slot. After a change the readings must be blanked for 170 ms
entering 34 dB and 85 ms entering 40 dB, as for the channel (Gain setting).

![one slot of the multiplexer](plots/slot_timing.png)

| block | contents |
|---|---|
| krespike_mux | eight site gates (2u/0.13u nmos and pmos, 36 kOhm at ss mid-rail), the reset gate (8u/0.13u, ng=2, 9 kOhm), each driven by two kit inverters, and 100 fF of line |
| krespike_midrail, second stage | PMOS common-source output (8u/1u) with a 4 uA sink and a 25 pF Miller capacitor, pair tail 0.25 uA, 4.25 uA and about 23 kHz of unity gain (follower loop 59 to 83 degrees with 2 pF to 202 pF) |
| line rail | a second krespike_midrail and 160 pF of cap_cmim on vline |
| sequencer | 262 cells on 12,100 um2 of die through the kit's OpenROAD flow, with settle, settle_inn and zsel |

Each channel's own second stage drives the line and the ADC's 2 pF while its gate is closed. Charge
sharing pulls out by about a third of its excursion from vline, and the Miller stage's local loop
settles it. Each site's error at the hold (the held level against the site's own output as its gate
closed, moved on by its tone) is -0.41 to -0.79 mV at a 0.1 V peak tone, 0.4 to 0.8 % of the
excursion, largest at ss.

Every line reset returns the last site's level into vline, and the eight tap dividers return their
sites' signal currents into vfoot, which the foot follower drives from vref (doc/blocks/bias_midrail.md).
The mid-rail follower has a second stage, whose output impedance at 0.5 to 2 kHz is a few hundred Ohm
where the first cut's was 117 kOhm (doc/failures/shared_vref_crosstalk.md).

Figures of the array benches from the sign-off run in CI at commit da7e767 (OTA cores extracted in all
eight sites, every other block from its schematic, the sequencer's RTL in Icarus through d_cosim, the
shared reference of the channel benches). The array bench runs 1.8 ms from the operating point with
eight site electrodes carrying tones of 1 mV peak at 1.0, 1.4, 1.1, 1.6, 1.2, 1.75, 1.3 and 1.85 kHz.
Reset holds settle until 323 us, the tones start at that release, and the records start at 0.45 ms.
The array bench took 36.7 to 36.8 minutes a corner and array_crosstalk 28.7 to 30.5, six runs side by
side on 8 cores with the rest of sign-off, and the whole of CI 39 minutes:

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| site 0's 1 kHz tone rebuilt from its samples (dB) | 39 to 41 | 39.87 | 39.85 | 39.88 |
| gain farthest from 40 dB, each site's own tone (dB) | 39 to 41 | 39.60 | 39.52 | 39.65 |
| crosstalk, site 3 driven at 2 kHz, worst of seven quiet victims (dB) | at most -60 | -73.3 | -71.7 | -76.1 |
| the same fit at 7 kHz, where no tone lies, the method's floor (dB) | | -102.1 | -98.3 | -97.7 |
| crosstalk, each tone in every other site's samples, worst pair, printed only (dB) | | -51.8 | -50.9 | -52.5 |
| least time from one gate opening to the next closing (ns) | at least 100 | 312.3 | 312.3 | 312.4 |
| error at the hold, the eight sites, 0.1 V peak (mV) | | -0.41 to -0.60 | -0.61 to -0.79 | -0.42 to -0.62 |
| supply power per site, bias, rails, servo and drivers shared (uW) | at most 8 at tt | 7.71 | 6.02 | 9.60 |
| input noise of site 0 through its closed gate with sampling's folding, an estimate (uVrms) | at most 6 | 5.05 | 4.65 | 5.58 |
| the same without folding (uVrms) | | 4.79 | 4.43 | 5.28 |
| mid-rail follower loop phase margin, every site's settle gates held (deg) | at least 55 | 68.4 | 75.4 | 67.4 |
| vref's overshoot after a 1 mV step in that loop (%) | | 8.7 | 5.4 | 9.0 |
| foot follower loop phase margin, every site's settle gates held (deg) | at least 55 | 64.0 | 61.6 | 65.7 |

Crosstalk is read as datasheets state it, with one site driven and the others quiet. The array_crosstalk
bench drives site 3, which has a neighbour on each side on the line, with 1 mV peak at 2 kHz from
settle's release, and holds the other seven sources at 0 V. Each victim's samples from 0.45 to 1.5 ms,
two whole cycles of the aggressor, are fitted with a level, a drift and the 2 kHz tone alone, and the
row is the worst victim against the aggressor's own gain.

Most of what the victims read is the electrodes' own share. Site 3's inn current, omega Cin times its
signal, flows through the shared reference electrode, so every victim sees Z_ref omega Cin of the
aggressor at its reference input. With the bench's reference (135 Ohm at 2 kHz) that is -72.5 dB, and
for -60 dB at 2 kHz with Cin at 140 pF, Z_ref must stay under 570 Ohm. The IP's own share was read by the same bench
at tt with the reference electrode scaled by 10^6, about 0.14 Ohm at 2 kHz (`signoff sim
signoff/krespikeamp.toml array_crosstalk --corner tt_1v20_37C --at reference_scale=1e6`, commit da7e767,
outside CI): -94.5 to -102.3 dB in the seven victims, against that run's fit floor of -101.1 dB. With the
bench's reference the victims read -73.3 to -74.0 dB at tt, close to the electrodes' share alone. So the
array's own paths (vref, vfoot, vc, vpr, the line and the supply) stay more than 30 dB under the row,
and a probe whose reference electrode is larger than the bench's moves the figure by its own
Z_ref omega Cin.

The array bench keeps its pairwise figure, each of the eight simultaneous tones fitted in every other
site's samples, as printed and not held. Tones 100 to 150 Hz apart are not resolved in a record of
1.35 ms (one over the record is 740 Hz), so each pair's fit also takes in the other six aggressors' real
tones, with a gain of 1.6 to 3.1 over the earlier 1.8 ms record. A synthetic record of eight tones at
-77 dB, read with that fit, gave -58.9 dB at tt and -57.3 dB at ss (the plan's reading at commit
dfebae0, 45 samples a site). So the pairwise figure reads about 20 dB above the quiet-victim one, and the
difference is the method's.

Sampling at 25 kS/s folds the white part of the held level's noise into the band, 10.6 to 11.9 % more
noise power, so the array's noise is given as an estimate from .noise of site 0 with its gate closed and
the ADC tracking, plus every image up to 10 MHz.

The same bench on the flow's gate netlist of the sequencer (`make array-gates`, outside CI) is recorded
in doc/array_gates.md.

## Modes

Two modes that recording instruments have are built into every site: settle, which returns the
channel to recording after a stimulation or movement artefact, and the electrode impedance check, which
reads each site's electrode in place. Neither needs a switch on the electrode node.

| port (channel) | direction | meaning |
|---|---|---|
| settle | in | logic level, 1 closes both settle gates (inp to vref, inn to the tap) |
| settle_inn | in | logic level, 1 closes the inn gate alone |
| ztest | in | test tone, 1 kHz and 0.1 V peak about vdd / 2, from the probe's DAC through at most 10 kOhm |
| zpark | in | quiet level equal to ztest's DC level, never vref or vss |
| zsel | in | logic level, 1 ties this site's Cz to ztest, 0 to zpark |

| port (array) | direction | meaning |
|---|---|---|
| settle_req | in | 1 closes both gates of every site, for whole frames, through two flip-flops |
| ztest, zpark | in | as for the channel, shared by the eight sites |
| ztest_en | in | 1 selects the site that ztest_site names, 0 selects none |
| ztest_site[2:0] | in | site to test, taken when read alike at two successive frame starts |

### Settle

Each site has two kit lv transmission gates (0.5u/0.13u nmos and pmos), one from inp to vref and one
from inn through 3.5 MOhm of rhigh to the tap, each in parallel with the pseudo-resistor units of its
node. Both gates put the same diffusion on their input, and each pmos well sits on its gate's far side,
so the off gates leak alike into inp and inn. The series rhigh keeps the OTA loop stable while the inn
gate raises the feedback factor below about 11 kHz (doc/failures/settle_phase_margin.md). In the
array, krespike_settle_drive makes the gates' drives once for the eight sites.

The sequencer holds settle in three cases:

| case | gates closed | held |
|---|---|---|
| rst_n low | both | from rst_n low until eight frames (320 us) after its release |
| gain_low changes at a frame start | inn alone (settle_inn) | eight frames from that frame start |
| settle_req high | both | every whole frame that follows an edge at which settle_req was seen high |

A gain change never resets inp. The inp part of the offset drifts back through the inp pole (35 to
114 ms), and resetting it at a gain change would replace a drift of about 10 ms by one of about 88 ms
(the plan's estimate at tt with 60 mV of inp-side offset).

Settle returns the channel to recording, not to its DC level. It leaves out at vref plus N times the
OTA's offset (N = 10 at 40 dB), and out then drifts to its level by the residual-current part of the
offset, with tau_L and the inp pole. The settle rows therefore measure the time until out is inside
its offset budget around vref and stays there. A signal present at the release is kept as an offset
too: Cin holds the electrode's value at that moment, which decays through the inp pole
(doc/failures/settle_release_tone.md).

Figures from the sign-off run in CI at commit da7e767 (extracted core, other blocks schematic). The
settle_recovery bench steps the site source by -100 mV for 1 ms, through the site electrode, and holds
settle for 320 us from the step's end. The gain_change_settle bench puts out near its offset budget with
equal currents out of inp and into inn (-114 to -115, -64 and -128 to -130 mV at tt, ss and ff) and holds settle_inn for
320 us from each gain edge.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| out back inside its offset budget after the step, settle, 40 dB (ms) | at most 1 | 0.18 | 0.26 | 0.14 |
| the same, 34 dB (ms) | at most 1 | 0.21 | 0.30 | 0.16 |
| the same without settle, 40 / 34 dB (ms) | | 4.8 / 0.06 | 5.6 / 0.08 | 7.7 / 5.4 |
| out within 10 mV of its level 1 s on, settle, 40 / 34 dB (ms) | | 50 / 14 | 0.37 / 35 | 38 / 0.32 |
| the same without settle, 40 / 34 dB (ms) | | 29 / 44 | 29 / 40 | 29 / 48 |
| out back inside its budget after a gain edge, settle_inn, worst edge (ms) | at most 1 | 0.16 | 0.25 | 0.12 |
| the same edge without settle_inn (ms) | | 33.5 | 37.4 | 26.9 |
| out within 10 mV of its level after the gain edges, settle_inn, to 34 / 40 dB (ms) | | 46 / 19 | 28 / 6.1 | 22 / 11 |
| the same without settle_inn (ms) | | 58 / 40 | 36 / 30 | 44 / 37 |
| OTA loop phase margin, settle held, 40 / 34 dB (deg) | at least 55 | 67.3 / 77.6 | 72.0 / 80.3 | 60.7 / 73.6 |
| start-up to within 10 mV, with the reset's settle / without (s) | | 0.59 / 1.01 | 0.59 / 1.63 | 0.52 / 0.63 |

The worst edge is the one into 40 dB, where the offset jumps by about its whole value. In the array the
sequencer holds settle_inn at every gain change, so readings after a change need blanking only for the
return inside the budget (under 1 ms) and for whatever part of the 10 mV drift the application minds,
in place of the channel's 170 and 85 ms (Gain setting).

Recovery against the output's own offset, with settle and without it, from the settle_recovery bench
with equal currents out of inp and into inn (`make recovery` at commit 5587515, tt, 1.2 V, 37 C, extracted core, outside
CI):

![recovery against offset](plots/settle_recovery.png)

| setting | current (pA) | out's level 1 s on (mV) | inside budget, settle (ms) | inside budget, none (ms) | to 10 mV, settle (ms) | to 10 mV, none (ms) |
|---|---|---|---|---|---|---|
| 40 dB | -6 | +89.3 | 0.179 | 13.0 | 28.1 | 23.4 |
| 40 dB | -4 | +62.2 | 0.180 | 9.6 | 28.8 | 24.2 |
| 40 dB | -2 | +31.0 | 0.181 | 7.1 | 34.9 | 27.0 |
| 40 dB | +0 | -1.2 | 0.181 | 4.9 | 48.5 | 28.5 |
| 40 dB | +2 | -37.6 | 0.183 | 2.8 | 54.6 | 33.0 |
| 40 dB | +4 | -78.3 | 0.184 | 0.5 | 67.4 | 35.3 |
| 40 dB | +6 | -122.7 | 94.086 | 0.1 | 83.1 | 40.4 |
| 34 dB | -6 | +88.9 | 0.193 | 14.4 | 43.1 | 36.3 |
| 34 dB | -4 | +61.4 | 0.199 | 6.8 | 38.0 | 38.1 |
| 34 dB | -2 | +31.0 | 0.206 | 0.6 | 0.3 | 42.3 |
| 34 dB | +0 | -1.2 | 0.210 | 0.1 | 14.3 | 43.7 |
| 34 dB | +2 | -37.1 | 0.214 | 0.1 | 29.2 | 49.4 |
| 34 dB | +4 | -78.7 | 0.219 | 0.1 | 43.2 | 55.0 |
| 34 dB | +6 | -123.1 | 0.223 | 0.1 | 55.5 | 63.0 |

A 1 ms artefact that returns to zero leaves out beyond its budget for up to 14 ms without settle,
because the units move charge onto inp and inn while out is on a rail. With settle, out is back inside its
budget 0.18 to 0.22 ms after the artefact's end at every level from -79 to +89 mV at both settings, and
at -123 mV at 34 dB. Near the budget's edge at 40 dB (out's level at -123 mV, 94 % of the budget), the drift after the release passes
the level by 13 mV, and out is outside the budget from 34 to 94 ms after the artefact's end. Out comes
within 10 mV of its level 1 s on only as the residual drift allows, 0.3 to 83 ms with settle and 23 to
63 ms without. At 40 dB at tt, at every offset of the table, and at ff, settle makes that time longer,
not shorter, because the drift starts from vref plus N Vos rather than from out's level before the
artefact. At ss it is 0.37 ms with settle against 29 ms without.

The off gates add their leakage and its shot noise to the inputs. The noise row at nine points holds
with them (Results), as do the offset, f_L and CMRR rows over mismatch.

With settle held through an artefact common to every site, each site's inp gate returns about 14 pC
per 100 mV into vref, 112 pC for eight sites, which the mid-rail follower's 4 uA output stage carries in
about 28 us per 100 mV. By that estimate the array returns from a common artefact of up to about 1.1 V
within its 320 us of settle. No array run with a common artefact was made.

### Impedance check

Each site has a cap_cmim Cz of 0.5 pF (18.2 um square) from the electrode node to zdrive, a two-way
selector of kit lv gates (0.5u/0.13u) that ties zdrive to ztest when zsel is high and to zpark
otherwise, and a matching dummy Cz from the reference input to zpark. A 1 kHz tone of 0.1 V on ztest
drives I = omega Cz V, about 0.31 nA, into the chosen electrode, and the channel reads V = I Z_node,
about 6 mV at out for the 193 kOhm bench site. The sequencer changes zsel only at a frame start, and
only to a code that it read alike at two successive frame starts, so a change of several bits never
selects a wrong site.

Z_node is the electrode in parallel with the node's own capacitance C. The reading uses fixed values
only:

| quantity | value |
|---|---|
| Cz | 0.5 pF |
| gain | 100 (40 dB) |
| ztest amplitude | 0.1 V peak |
| C, the node's capacitance | 8.33 pF: lead shunt 2 pF, Cin's bottom plate 2.8 pF, Cz 0.5 pF, Cin in series with 3.1 pF at inp |
| phase assumed for the electrode | -30 degrees |

The node's magnitude is |Z_node| = A_out / (100 omega Cz V_z), and the electrode's is

    1 / |Z| = sqrt(1 / |Z_node|^2 - (omega C cos phi)^2) + omega C sin phi,   phi = -30 degrees

The amplitude alone does not tell a resistive electrode from a capacitive one, so -30 degrees is taken
halfway in sin(phi) between the two. The correction then errs by at most half of omega C |Z| either way
(2.6 % at 1 MOhm). The extracted channel holds 8.06, 8.35 and 8.67 pF at the node at ff, tt and ss.

Cz is absolute, so the MIM corners (0.9 and 1.1 of nominal) move the reading by 10 % before any other
error. By the formula, with each corner's Cz and node capacitance, the reading stays within 15 % from
20 kOhm to 1.5 MOhm for electrode phases from 0 to -85 degrees. That is an estimate, not a run. A
one-point calibration with a known 200 kOhm resistive load at the same corner, read in the same run,
takes the error to under 1 %.

Figures from the sign-off run in CI at commit da7e767 (extracted core, other blocks schematic). The
bench's site model is 193.6 kOhm at 1 kHz, 337.1 kOhm with its double layer at 0.5 nF and 135.8 kOhm at
2 nF. The known load is read in the same run at the same corner:

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| out's tone with the site chosen, bench site (mV) | | 5.98 | 6.57 | 5.39 |
| error, bench site, uncorrected for Cz (%) | within 15 | -1.1 | +8.6 | -11.0 |
| error, double layer at 0.5 nF (%) | within 15 | -1.6 | +8.1 | -11.5 |
| error, double layer at 2 nF (%) | within 15 | -0.9 | +8.9 | -10.8 |
| error after the one-point calibration, worst of the three (%) | | 0.78 | 0.75 | 0.80 |
| calibration scale from the 200 kOhm load | | 1.008 | 0.918 | 1.120 |
| out's step when the site is chosen (mV) | | 0.003 to 0.010 | 0.001 to 0.021 | 0.013 to 0.023 |

## Differences from the published design

- The band is set by the closed loop. The upper corner is f_H = beta gm1 / (2 pi Cc) with
  beta = Cf1 / (Cin + Cf1 + Cf2 + Cp), so gain holds across corners, where the paper set its band with the
  open-loop dominant pole. The reference input sees the probe's shared reference, which adds no pole,
  so f_H is the amplifier's own (Electrodes and band).
- The flicker coefficients are refitted from SG13G2 single-device benches, from the total drain-current
  noise less its white floor, because PSP labels both of its flicker sources alike. At the channel's own
  bias the pair's K is 8.7e-24 to 1.03e-23 V2 F and the mirror's 3.7e-24 to 4.6e-24 V2 F, both with
  alpha of 1.00 (model bench, ss to ff).
- The DC path of the inputs is built for the thin gate oxide of sg13_lv, which leaks tens to hundreds
  of pA through each input gate. PMOS sinks carry the net current out of the inputs, set by a servo that
  holds a replica input at vref, and pseudo-resistor units whose conductance follows a PTAT bias current
  (about 1 nS per input) tie each input to its DC level. On inn the units return to a tenth of the
  output swing. The gate current's noise is the third term of the area trade, and it is cut by running
  the pair at W/L of 67, whose low Vsg lowers the source-side gate current, and by a Cin of 140 pF,
  through which every current at an input refers to the site (doc/sizing.md).

## Results

Every figure below is from one run, `signoff run signoff/krespikeamp.toml` at commit da7e767 in CI on a
clean clone with an empty HOME (SIGNOFF PASS). The OTA core is simulated from its extracted layout and
every other block from its schematic, the drawn second stage too (signoff/pending). The model column is the model bench of the same run, whose
parameters come from block simulations of that netlist at that corner. Corners are tt (1.2 V, 37 C), ss
(1.08 V, 0 C, high passives) and ff (1.32 V, 70 C, low passives).

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| gain at 1 kHz, 40 dB (dB) | 39 to 41 | 39.86 | 39.85 | 39.86 |
| gain at 1 kHz, 34 dB (dB) | 33 to 35 | 33.88 | 33.86 | 33.88 |
| gain at 1 kHz, site double layer at 0.5 nF (dB) | 39 to 41 | 39.79 | 39.78 | 39.79 |
| lower corner, 40 dB (Hz) | at most 50 | 13.1 | 11.8 | 15.4 |
| lower corner, 34 dB (Hz) | at most 50 | 6.7 | 6.1 | 7.9 |
| lower corner, 40 dB, worst of 10 samples (Hz) | at most 50 | 15.1 | 14.1 | 16.6 |
| upper corner, 40 dB (kHz) | 5 to 8 | 6.28 | 5.73 | 6.92 |
| upper corner, 34 dB (kHz) | 5 to 8 | 6.37 | 5.79 | 7.03 |
| upper corner, site sealing at 10 kOhm (kHz) | 5 to 8 | 6.27 | 5.72 | 6.91 |
| upper corner, site sealing at 300 kOhm (kHz) | 5 to 8 | 6.27 | 5.72 | 6.90 |
| input noise, 50 Hz to 5 kHz, 40 dB, worst of 1.08, 1.2 and 1.32 V (uVrms) | at most 6 | 4.80 | 4.44 | 5.34 |
| input noise, 34 dB, worst of 1.08, 1.2 and 1.32 V (uVrms) | at most 6 | 4.81 | 4.45 | 5.35 |
| THD at 4 mVpp, 40 dB (%) | at most 1 | 0.145 | 0.160 | 0.136 |
| THD at 8 mVpp, 34 dB (%) | at most 1 | 0.093 | 0.110 | 0.085 |
| THD at 4 mVpp, 40 dB, worst of 10 samples (%) | at most 1 | 0.155 | 0.169 | 0.142 |
| OTA loop phase margin, 40 dB (deg) | at least 55 | 86.9 | 87.1 | 86.8 |
| OTA loop phase margin, 34 dB (deg) | at least 55 | 86.9 | 87.2 | 86.7 |
| OTA loop phase margin, settle held, 40 dB (deg) | at least 55 | 67.3 | 72.0 | 60.7 |
| OTA loop phase margin, settle held, 34 dB (deg) | at least 55 | 77.6 | 80.3 | 73.6 |
| follower loop phase margin, 2 pF (deg) | at least 55 | 83.0 | 82.2 | 83.4 |
| follower loop phase margin, 45 pF, the array's vref (deg) | at least 55 | 77.5 | 76.5 | 77.9 |
| follower loop phase margin, 162 pF, the array's line rail (deg) | at least 55 | 64.6 | 63.4 | 64.9 |
| servo loop phase margin (deg) | at least 55 | 125.8 | 129.6 | 123.3 |
| CMRR at 1 kHz, worst of 30 samples, site model on both inputs (dB) | at least 50 | 76.0 |  |  |
| supply power, iref included (uW) | at most 45 | 21.0 |  |  |
| channel tone gain (dB) | 39 to 41 | 39.85 |  |  |
| channel spike gain (V/V) | 85 to 112 | 95.4 | 97.8 | 96.3 |
| output offset, 10 samples (mV) | within 130, 70, 150 | -12.0 to 16.1 | -7.2 to 11.9 | -15.0 to 0.4 |
| gain change, settle over five tau_L, worst of 10 samples | at most 1 | 0.064 | 0.007 | 0.120 |
| start-up drift, last second of 4 s (mV) | at most 1 | 0.01 | 0.10 | 0.06 |
| start-up settle to 10 mV (s) | | 1.01 | 1.63 | 0.63 |
| start-up settle to 10 mV with reset's settle (s) | | 0.59 | 0.59 | 0.52 |
| model against transistor noise, 40 dB, nominal supply (dB) | -1 to 1 | -0.13 | -0.13 | -0.12 |

The settle, impedance and array rows of the same run are in Modes and Site multiplexer. The OTA loop's
phase margin is 86.7 to 87.2 degrees (83 to 86 degrees with the one-stage mid-rail follower at commit
21f3ac9). With a site model on the reference input it read about 120 degrees, because that electrode's
resistance put a zero near 10 kHz into the loop. Start-up takes 0.63 to 1.63 s to come within 10 mV
with settle open, as out undershoots by 10 to 20 mV after it leaves the rail (start-up curve below), and
0.52 to 0.59 s with the reset's settle held for 320 us after the supply is up. The drift over the last
second is at most 0.10 mV.

Input noise at each supply (uVrms, 40 dB, with 34 dB in parentheses):

| corner | 1.08 V | 1.2 V | 1.32 V |
|---|---|---|---|
| tt, 37 C | 4.80 (4.81) | 4.80 (4.80) | 4.79 (4.79) |
| ss, 0 C | 4.44 (4.45) | 4.43 (4.44) | 4.43 (4.43) |
| ff, 70 C | 5.34 (5.35) | 5.31 (5.32) | 5.28 (5.29) |

The worst of the nine points is ff at 1.08 V, 5.341 uVrms at 40 dB and 5.351 uVrms at 34 dB, with the
off settle gates' leakage and its shot noise in place (0.16 uVrms of it at ff in quadrature).

### Model

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| input noise, 50 Hz to 5 kHz (uVrms), transistors in parentheses | at most 6 | 4.72 (4.80) | 4.37 (4.44) | 5.21 (5.28) |
| output noise through the fitted response (uVrms), transistors in parentheses | | 450 (453) | 413 (416) | 500 (502) |
| spike SNR (stretch) | at least 5 | 16.7 | 19.8 | 13.4 |
| input at 1 % THD from the cubic (mV peak) | | 3.69 | 3.12 | 4.44 |
| dynamic range (dB, stretch) | at least 50 | 54.8 | 54.1 | 55.6 |
| gm1 (uS) | | 29.5 | 29.4 | 29.5 |
| gm3 / gm1 | | 0.35 | 0.35 | 0.34 |
| Cp at inn (pF) | | 2.63 | 2.92 | 2.35 |
| Cc at the corner (pF) | | 7.38 | 8.12 | 6.65 |
| first pole of the closed loop (kHz) | | 6.28 | 5.69 | 6.97 |
| gate-current noise per input (fA/rtHz) | | 3.57 | 1.92 | 7.14 |
| sink current per input (pA) | | 21.2 | 10.7 | 11.0 |

The model's split at ff, with the transistors' split of the same run in parentheses (uVrms): pair
thermal 2.83 (2.87), pair flicker 3.04 (3.08), pair gate current 1.93 (1.93), mirror 1.66 (1.69), sinks
0.67 (0.67), pseudo-resistor units 1.71 (1.71), settle gates 0.16 (0.16), second stage, bias and vref
0.17 (0.31). The
transistors' induced gate noise (PSP's igig) is counted with the pair's thermal part, as the model's
drain-current floor counts it. The model bench runs at 40 dB only. With the shared reference the model
no longer divides the site's signal by a reference electrode's Ce / (Ce + Cin), because the reference's
1 uF makes that divider 0.9999.

### All-schematic netlist

With every block schematic (`signoff sim signoff/krespikeamp.toml noise --corner ff_1v32_70C --at
vdd=1.08,1.2,1.32 --schematic`, commit e4fc2cf), the noise at ff is 5.39 to 5.47 uVrms (5.40 to 5.47
uVrms at 34 dB), 0.13 uVrms over the extracted core at 1.08 V. The extractor marks its devices post-layout (pre_layout=0), and the kit then draws a
shorter gate overlap, which carries less overlap tunnelling current and so less gate-current noise
(doc/sizing.md). The specification holds the extracted figure.

At ss two mismatch samples of the all-schematic netlist (ac sample 10 and thd sample 10, commit
1a06acd) find no operating point of their own, which the benches' check rejects, so its three ss sample
rows are not measured on that netlist. The sign-off netlist meets them at every sample. This is open,
and listed in signoff/pending (doc/failures/ss_schematic_sample.md).

## Area and noise efficiency

| part | area (um2) | source |
|---|---|---|
| OTA core, drawn | 9,855 | bounding box of its GDS |
| capacitors (Cin, Cf1, Cf2, Cc, Cc2, servo, mid-rail) | 218,499 | cap_cmim sizes in circuits/ |
| everything else | 63,026 | estimate: four times each MOS gate area, twice each rhigh body, plus a quarter for routing |
| channel | 291,381 | sum, about 0.29 mm2 |

The figures are printed by `make area` (krespike/area.py, commit e4fc2cf). The two Cin take 186,050
um2, 64 % of the channel. The mid-rail follower's 25 pF Miller capacitor takes 16,641 um2; in the array
one follower serves eight sites.

The noise efficiency factor NEF = v_ni sqrt(2 I_tot / (pi U_T 4 k T BW)), with v_ni = 4.795 uVrms over
BW = 4.95 kHz (50 Hz to 5 kHz) at tt, 1.2 V and 37 C from the run above, is 10.62 for the whole
channel's 17.5 uA (21.0 uW at 1.2 V, bias, mid-rail, foot follower, servo and reference current
included) and 5.08 for the OTA's own 4 uA (tail and second stage). With the one-stage mid-rail follower the channel drew
12.25 uA (NEF 8.89, commit 21f3ac9).

## Curves

Every curve is made by a committed script outside sign-off at 40 dB, and says so on the plot. `python3
-m krespike.curves` (gain and phase, f_H, mismatch, start-up) and the noise density (`python3 -m
krespike.noisedensity`) ran on the circuits and benches of commit a49223e (`make plots`), the THD sweep
(`make thd-sweep`) on the same circuits with its operating-point aid of gmin steps of a third, and the
area sweep is the sizing model of commit 1a06acd. `python3 -m krespike.curves` simulates the drawn core
extracted, as sign-off does, and its 84 runs all passed their operating-point check. The noise density
and the THD sweep are all-schematic. At ss the all-schematic channel found no operating point in the
default gmin steps of a tenth (inp 515 mV below vref after the transient fallback) and found it in
steps of a third (inp 1.05 mV below vref).

![gain and phase](plots/gain_phase.png)

![noise density](plots/noise_density.png)

Below 300 Hz the currents at the input nodes lead (the pair's gate current, the pseudo-resistor units
and the sinks), and above 1 kHz the pair's thermal noise and flicker and the mirror do.

![THD against amplitude](plots/thd_sweep.png)

THD is set by the pseudo-resistor units up to about 3 mV peak at the site and then by the output's room,
which ends in a sharp knee (doc/thd_sweep.md).

![f_H against temperature and reference current](plots/fh_temperature.png)

![offset and CMRR over mismatch](plots/mismatch.png)

![start-up](plots/startup.png)

![noise against gate area](plots/noise_vs_area.png)

The area sweep is the first cut's sizing model at ff (doc/sizing.md), kept for the trade of flicker
against gate current.

## Layout

The OTA core and the second stage are drawn from the kit's PCells (doc/layout.md). The core takes
9855 um2 at 150.6 by 65.4 um. The second stage takes 10,367 um2 at 145.4 by 71.3 um, the footprint of Cc
and Cc2, with its devices under Cc, and passes its own DRC (recommended rules included) and LVS. The
results above simulate the core extracted and the stage from its schematic (signoff/pending).

![layout of krespike_ota_core](plots/krespike_ota_core_layout.png)

![layout of krespike_ota_stage2](plots/krespike_ota_stage2_layout.png)
