Design review
=============

The plan was reviewed against the specification before the first circuit, a second reading of the
plan added three cases on the gate-current servo, a reading of the revised DC path of the inputs and
the drawn core added cases 15 to 19, and the reading of the third revision (the 34 dB setting and the
site multiplexer) added cases 20 to 24. A reading of the signed-off channel at commit 85f3bd5 found
case 25, the reading of the fourth revision (the shared reference and the band) added cases 26
to 30, and the first runs of the built array found cases 31 and 32. The reading of the fifth revision
(modes, crosstalk with quiet victims, the drawn site) added cases 33 to 39, and the first runs of the
modes found cases 40 to 42. Each case below was worked through by hand or by the shortest simulation that shows it. The
table keeps the failing case, how much it matters, what the design does about it, and the bench or
run that covers it. "Exists" says whether that bench or run is in the project now.

Cases 1 to 11 carry the numbers of the plan's review. Cases 15 to 19 are its findings 12 to 16,
cases 20 to 24 its findings 17 to 21, cases 25 to 30 its findings 22 to 27, and cases 33 to 39 its findings 28 to 34. A figure of the design
as built is from the named bench in ``signoff run signoff/krespikeamp.toml`` at commit 1a06acd, one
nominal run per corner (or the named samples) with the extracted core and every other block from its
schematic. A figure that names an older commit is from the design with Cf at 1.2 pF and Cc at 3.5 pF,
with a site model on the reference input unless the case says otherwise.

Every channel bench except cmrr drives the reference input through the probe's shared reference, the
site model with every resistance divided by 1000 and every capacitance multiplied by 1000 (about
193 Ohm at 1 kHz). The cmrr bench keeps the site model on both inputs, so its figure is the channel's
own rejection.

The 34 dB setting is built. On inn, Cf2 (1.37 pF, equal to Cf1) has its far plate switched from vref
to out, and a matching Cf2 goes from inp to vref. Cc2 (7.4 pF, equal to Cc) is switched in parallel
with Cc at 34 dB, and its plate is parked on vss at 40 dB. Every switch is a kit lv transmission gate
on a driven node, and each block complements gain_low with the kit's sg13g2_inv_1. The site
multiplexer, the sequencer and the array bench are built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 22 6

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Exists
   * - 1
     - The thin-oxide pair leaks tens to hundreds of pA per input. Through the pseudo-resistors this
       would put f_low in the kHz range, shift the inputs and add several uVrms of shot noise.
     - blocks lower_corner, noise and the ss operating point
     - PMOS sinks at inp and inn carry the gate current, set by a replica servo. The model counts
       gate and sink noise as i / (omega Cin), and Cin is 140 pF.
     - devices/pmos_pair.sp at three corners; ac f_low_hz at ff; the noise bench's gate and sink
       parts; channel input_shift_mv; servo_loop
     - yes
   * - 2
     - A pseudo-resistor bound of 16 GOhm puts f_low at ss below a sweep that starts at 0.01 Hz. The
       strings also add 1.3 to 1.8 uVrms at ff against a 1.0 uVrms line of the noise budget.
     - risks lower_corner at ss and noise at ff
     - ac sweeps from 1e-4 Hz and prints no f_low_hz when its first point is within 10 dB of
       midband. The strings gave way to four bias-tracked units, which read 0.78 to 0.87 uVrms each
       (1.65 uVrms together) at ff and 1.08 V, above the 1.0 uVrms line, in a total of 5.34 uVrms
       (noise bench).
     - ac at every corner; noise at ff, split per device
     - yes
   * - 3
     - Pseudo-resistor distortion at 0.2 V peak can reach 0.55 % at ff for two devices.
     - risks thd at ff
     - The pseudo-resistor units on inn see a tenth of the output swing through the tap divider.
       THD at 4 mVpp is 0.13 to 0.16 % over the corners, and 0.09 to 0.11 % at 8 mVpp in the
       34 dB setting (thd bench).
     - thd and thd_low_gain at every corner; thd_mismatch
     - yes
   * - 4
     - A tone started at t = 0 leaves a 10 mV settling residual under the spike, and window leakage
       adds to THD.
     - risks channel_spike and thd at ff
     - Windows start at 20 ms over whole cycles. The spike trough is at 25.5 ms.
     - channel and thd
     - yes
   * - 5
     - A model without the input-node currents reads about 1 dB low at ff.
     - blocks model_agreement
     - krespike/model.py adds gate, sink and pseudo-resistor noise at both inputs, and refers the
       second stage, bias and vref noise to the input. With the shared reference it no longer
       divides by the reference electrode's Ce / (Ce + Cin). The model reads 0.12 to 0.13 dB
       under the transistors over the corners (model bench).
     - model_agreement at every corner (model bench); tests/test_model.py
     - yes
   * - 6
     - PMOS flicker is about 2.5 times NMOS flicker (K of 1.0e-23 against 4e-24 V2 F), and ff at
       70 C is the noise corner.
     - risks noise
     - The model sweeps area, length, current and Cin at ff. The sweep is in the datasheet.
     - python3 -m krespike.sizing; noise at ff
     - yes
   * - 7
     - At ss the tail keeps about 0.12 V, so a cascode does not fit.
     - risks upper_corner
     - Single 60u/2u tail (two bias units) in weak inversion. ac prints tail_vsd_v, 0.20 V at ss.
     - ac at ss; the slow-and-cold crossing (doc/crossings.md)
     - yes
   * - 8
     - Kind models simulates the schematic and runs no DRC or LVS, so a layout fault fails nothing.
     - blocks the layout fault
     - The drawn OTA core gets its layout key and a configuration of kind analog.
     - signoff/krespike_ota_core.toml; the layout fault pair_finger_gate_on_other_input fails lvs
     - yes
   * - 9
     - An ideal reference hides the resistor spread of a constant-gm generator, which can put f_H
       outside 5 to 8 kHz.
     - risks upper_corner in use
     - iref is specified as 1 uA PTAT within 10 %. The bench reference has a scale parameter.
       Without the reference electrode's pole, f_H follows iref in full (case 26).
     - ac crossing at iref of 0.9 and 1.1 (doc/crossings.md)
     - yes (doc/crossings.md, generated at commit 2549c5b)
   * - 10
     - The PSP model labels its two flicker sources alike, so a split by label can drop or double a
       part.
     - risks the noise split and the fit
     - K and alpha come from total drain noise less the white floor. The noise post script checks
       the parts against the total.
     - noise parts_error_db and sum_error_db within 0.1 dB; the fit against the model's sfl
     - yes
   * - 11
     - ngspice falls back to a transient operating point and only notes it in the log.
     - risks every row
     - Every bench's post script rejects a log with the fallback note.
     - tests/test_measure.py on a log with the note
     - yes
   * - 12
     - A servo that senses out sees no error, because the OTA forces inn to inp and out equals vref
       for every vc.
     - blocks the DC path of the inputs
     - The servo closes on a half-size replica of one input, outside the signal path.
     - servo_loop; channel input_shift_mv
     - yes
   * - 13
     - The residual current that sets f_low depends on sink matching, and only CMRR was run with
       mismatch.
     - risks lower_corner on silicon
     - f_low_hz is held to 50 Hz over ten mismatch samples at every corner.
     - lower_corner_mismatch (ac, 10 samples)
     - yes
   * - 14
     - The servo loop's stability and start-up are not shown, and a loop through one input cannot
       cross over low enough.
     - risks every row at power-up
     - The replica loop is outside the signal path and has its own phase margin row. A start-up
       bench ramps the supply and runs for 4 s.
     - servo_phase_margin; startup_settled
     - yes
   * - 15
     - Raising abstol to 1e-10 for the kit's rhigh removes the only alarm on the pA input nodes, and
       Newton has accepted points with vc at 0.72 to 0.89 V and the inputs 0.07 to 0.3 V low.
     - risks every small-signal row at ss
     - Each channel bench prints its operating point and a 20 ms transient from it
       (benches/opcheck.sp), and its post script fails outside the bounds of the replica gate, inp,
       inn against inp, out and vc, or when the transient moves it.
     - every channel bench at every corner and mismatch sample; tests/test_post.py on points
       outside each bound
     - yes
   * - 16
     - The offset model left out the sinks' conductance at the inputs and the pair's unequal drains,
       which put 15 to 21 mV sigma of output offset at ff from the pair's offset alone.
     - risks the output offset at ff
     - The second stage runs at the mirror's density from the tail's number of bias units. ac prints
       gs / g0 (0.25 to 0.65) and d1 - d2 (-2.2 to -6.2 mV). Two pseudo-resistor units per side lower
       the output's sensitivity to both.
     - output_offset_ss, _tt and _ff and thd_mismatch over ten samples at every corner
     - yes
   * - 17
     - A thermal target of 1.3 uVrms needs a tail of 8.6 uA, and the pair's gate and sink noise sum to
       2 Is whatever the drain voltage.
     - risks noise at ff
     - The tail was swept at 2, 3 and 4 uA with the revised DC path, and 2 uA gave the lowest noise at
       ff, because the gate current falls with Vsg faster than the thermal noise rises
       (doc/sizing.md). Cin then went from 100 to 140 pF for margin, and the noise row, held at
       1.08, 1.2 and 1.32 V, reads 5.34 uVrms at ff and 1.08 V (5.34 uVrms at 34 dB, noise bench).
     - noise and noise_low_gain at ff, split per device
     - yes
   * - 18
     - A 150 mV offset does not fit the output's room at ss and 1.08 V.
     - minor
     - Offset rows per corner, 70, 130 and 150 mV, and THD over the same samples.
     - output_offset_ss, _tt, _ff; thd_mismatch
     - yes
   * - 19
     - Recovery units on inn never conduct through the tap, and recovery at ss runs on the units'
       saturation current.
     - minor
     - Recovery units on inp only. The start-up bench prints the settle time of out to 10 mV.
     - startup at every corner (startup_settle_s)
     - yes
   * - 20
     - The line reset dumps the previous site's charge into the shared vref. At tt and 40 dB a site
       at +0.2 V puts 0.4 pC on about 68 pF of vref, which steps it by 6 mV. Each site sees vref
       through a factor of about 2.2, so the next site is 6.9 mV off and the last 1.2 mV, -29 to
       -44 dB per aggressor against -60 dB.
     - serious, blocks array_crosstalk
     - The line resets to vline from a second krespike_midrail, never to vref, and vline carries
       160 pF. Cc2's plate is parked on vss at 40 dB, so no disturbance of vref reaches d1 through
       it. The array run then found a worse path into vref, the eight tap dividers' signal
       currents (case 31). With both fixed, the previous site's level reaches a site's sample at
       about 0.0003 of itself (-70 dB, a regression over the tt run at commit 1a722ce).
     - array_crosstalk at every corner, each aggressor's own tone read in every other site's
       samples
     - yes, and the row is measured and unmet (-58.1 dB at tt, -57.0 dB at ss, -59.3 dB at ff in
       CI at commit e4fc2cf, signoff/pending, case 31)
   * - 21
     - A gain change re-settles through the pseudo-resistors, not within a few 1 / (2 pi f_H). The
       charge on inn is conserved, so the output's offset is rescaled by the feedback ratio and
       decays with tau_L (7 to 9 ms at 40 dB and 16 to 20 ms at 34 dB in the plan). An output at
       -18 mV is still 15 mV off 5 ms after the change at ff.
     - serious, risks every reading after a gain change
     - A blanking time of five tau_L after each change, given in the datasheet as 170 ms entering
       34 dB and 85 ms entering 40 dB, the longest five tau_L of runs with out held at 92 to 95 %
       of the offset budget (161 and 83 ms, extracted core, commit 1a06acd). Cf2 equals Cf1, so
       out - vref jumps by about half its offset going to 34 dB and by about its whole offset going
       back to 40 dB. tau_L grows with Cf, so five tau_L grew by 9 to 15 % when Cf went from 1.2 to
       1.37 pF, and the blanking times went up from 150 and 75 ms.
     - gain_change (row gain_change_settled), both ways at every corner over ten mismatch samples,
       out within 10 mV of its level against five tau_L of the same sample's own f_low (worst 0.12
       of five tau_L, ff sample 7, the sample farthest from vref). A current into inn puts out near
       the offset budget in runs outside CI (worst 0.535 of five tau_L at commit 1a06acd,
       doc/datasheet.md)
     - yes
   * - 22
     - With the reset in period 1 and the site gate in periods 2 to 4, every transition falls on
       the same kind of clock edge. The reset opening and the site gate closing share one edge,
       with only driver skew between them, and sample falls on an edge that moves a gate.
     - serious, blocks the array's slot timing
     - Every gate closes on a falling edge and opens on a rising edge. At 1.6 MHz and eight periods
       a slot, the reset is closed in the second half of period 1, the site gate from the middle of
       period 2 to the end of period 8, and sample is high in the first half of period 8. Each
       handover has 312 ns.
     - array_gate_gap at every corner (312.3 ns at tt, 312.4 ns at ff, at the drivers' outputs);
       the sequencer's bench checks the edge of every gate, and its planted fault (a site gate
       closing together with the reset gate) is caught by it
     - yes
   * - 23
     - The array transient on the flow's gate netlist is too long for CI. PSP takes about 3 us a
       device and iteration and 3.4 iterations a point, so 280 analog devices and about 550 in the
       sequencer's cells take 8.5 ms a point, 23 to 34 minutes a corner for 1600 clock periods.
     - minor
     - CI runs the sequencer's RTL through d_cosim and Icarus, with kit standard-cell drivers as
       transistors. With extracted cores in eight sites the array bench took 26 to 28 minutes a
       corner (three corners side by side) after the clock was made digital and the analog
       truncation tolerance kept (about twice as long before), and 32 to 34 minutes once every
       output edge of the sequencer ended a step (two corners side by side, commit 77a487d), 30.8
       minutes in CI at commit 89fdeed (whole CI 31.8 minutes). With the KLU solver it takes 23.5
       to 24.5 minutes a corner in CI at commit e4fc2cf, three corners side by side, and the whole
       of CI 25.4 minutes on 8 cores (doc/failures/array_operating_point.md). The gate-netlist run
       is make array-gates, whose result is recorded, and it stopped with "timestep too small"
       78 us into its 2 ms (doc/array_gates.md).
     - the array bench's time per corner in the CI log; make array-gates
     - yes, with the gate-netlist run recorded as failed
   * - 24
     - Line settling is set by the Miller stage's local loop, not by the gate's RC. At tt and
       40 dB, charge sharing pulls an output at +0.2 V by 67 mV, and the local loop recovers with
       a time constant of about 1.0 us. At the 3.75 us hold 1.4 mV remains, plus 2.6 mV from the
       outer loop, about 1 % of the excursion and not symmetric in polarity. With Cc at 7.4 pF the
       reading of the fourth revision puts the dip at about 46 mV and the time constant near
       1.3 us.
     - minor
     - Settling is budgeted from the local loop, and the array bench prints each site's error at
       the hold.
     - array_sites at every corner (39.60 dB at tt, 39.52 dB at ss and 39.65 dB at ff, the
       farthest site being the 1.85 kHz tone on the upper corner's slope); the hold error per
       site, -0.42 to -0.82 mV at a 0.1 V peak tone
     - yes
   * - 25
     - The band was set by the bench's reference electrode, not by the amplifier. A copy of the
       site model on the reference input put its 110 kOhm in series with the inn-side 140 pF Cin,
       a pole at 10.3 kHz inside the gain-setting network. With the probe's shared reference an
       all-schematic deck at commit 85f3bd5 read 41.21 to 41.27 dB and f_H 10.9 to 13.6 kHz at tt,
       ss, ff and ff at 1.08 V, outside the gain and upper_corner rows, and the array's locked
       gain rows would fail for the same reason. With a site model on both inputs, the band held
       only for sealing resistances of about 60 to 130 kOhm.
     - serious, blocks gain and upper_corner on the probe
     - The shared reference in every channel bench but cmrr. Cf1, Cf2 and their copies on inp
       went to 1.37 pF (30.25 um) for 40.0 and 34.0 dB at tt, and Cc and Cc2 to 7.4 pF (70.1 um),
       so that gm1 beta / (2 pi Cc) sets f_H. Gain reads 39.97 to 40.07 dB and f_H 5751 to
       6983 Hz (5780 to 7005 Hz at 34 dB). The OTA phase margin is 82.9 to 85.0 degrees (84.7 to
       86.1 at 34 dB), against about 120 degrees before, when the reference's resistance put a
       zero near 10 kHz into the loop (doc/failures/reference_sets_band.md). With the mid-rail
       follower's second stage (case 31), sign-off in CI at commit e4fc2cf reads 39.85 to
       39.87 dB, f_H 5737 to 6931 Hz (5798 to 7042 Hz at 34 dB) and an OTA phase margin of 86.6
       to 87.2 degrees.
     - gain, upper_corner and the other channel rows with the shared reference in every bench but
       cmrr; upper_corner_site_10k (5670 to 6788 Hz), upper_corner_site_300k (5919 to 7437 Hz)
       and gain_site_0n5 (39.93 to 40.05 dB) at every corner at 40 dB; at commit e4fc2cf 5729 to
       6920 Hz, 5725 to 6910 Hz and 39.79 to 39.80 dB
     - yes
   * - 26
     - Without the reference pole, f_H follows gm1 and so iref in full. On the plan's check copy,
       iref at 1.1 raised f_H at ff from 6.87 to 7.52 kHz (8.01 kHz with the site's sealing
       resistance at 300 kOhm). The corner spread times the 10 % tolerance nearly fills the 5 to
       8 kHz window.
     - serious, risks upper_corner in use
     - Cc is centred on the two outer crossings, ss at iref 0.9 and ff at iref 1.1. With Cc at
       70.3 um they read 5205 and 7592 Hz (``python3 -m krespike.crossings ac``, extracted core),
       4.1 % and 5.1 % inside the window, and Cc at 70.1 um centres them on the geometric middle
       of 5 to 8 kHz (doc/sizing.md). As built they read 5237 Hz (ss, iref 0.9) and 7643 Hz (ff,
       iref 1.1), and every iref crossing meets at both gain settings. With the site's sealing
       resistance at the same end of its range, ss at iref 0.9 and 10 kOhm met (5167 Hz), but
       ff at iref 1.1 and 300 kOhm read 8157 Hz at 40 dB (7894 Hz at 34 dB), with the one-stage
       mid-rail follower. With its second stage (case 31) f_H no longer follows the site's sealing
       resistance: at commit a49223e the iref crossings read 5231 and 7566 Hz with the bench's
       site, the two cases with the site at its ends 5225 and 7536 Hz (7661 Hz at 34 dB), and
       every crossing meets within 5225 to 7687 Hz, 4.5 % and 3.9 % inside the window.
     - ac crossings at iref 0.9 and 1.1 at the three corners with the bench's site model, and at
       ss, iref 0.9, site at 10 kOhm and ff, iref 1.1, site at 300 kOhm (make crossings,
       doc/crossings.md)
     - yes (doc/crossings.md, generated at commit a49223e), every case met
   * - 27
     - A local reference (another site's electrode on the reference input) brings the pole back.
       The plan's check copy read 38.5 to 38.8 dB and f_H 4.2 to 4.9 kHz, outside both rows, and
       the plan set no limit on the reference electrode.
     - minor
     - No circuit change. The datasheet states the reference electrode that the rows hold for
       (at most 9 kOhm in series and at least 6 nF of double layer, run at three corners and both
       settings, 39.74 to 39.88 dB and 33.73 to 33.87 dB) and gives the local-reference case as a
       table, with no row (38.60 to 38.92 dB, f_H 4.23 to 4.93 kHz).
     - make electrodes, its local-reference and reference-bound tables (doc/electrodes.md,
       generated at commit 2549c5b)
     - yes
   * - 28
     - The balanced cmrr bench does not describe the probe's common mode. With the shared
       reference, the site electrode against the 7.7 pF at the site node (the Cin bottom plate,
       Cin in series with the Cf copies, the lead) converts common mode to a difference at about
       -43 dB at 1 kHz (the plan's estimate).
     - minor
     - The cmrr row keeps the site model on both inputs (reference_scale = 1 in benches/cmrr.sp)
       as the channel's own rejection, worst of 30 samples 78.2 dB. The datasheet gives the
       conversion with the shared reference and its cause beside that row: -43.2 dB at 1 kHz at
       tt, through about 5.7 pF at the site node once the lead's share, which the reference has
       too, is taken out.
     - one cmrr run with the shared reference at tt (make electrodes, doc/electrodes.md)
     - yes
   * - 29
     - The planted feedback-capacitor fault would neither apply nor be caught. Its context
       (28.3 um) no longer matched the circuit, and its 31 um would take only about 0.34 dB off
       the gain against Cf at 30.4 um (the plan's estimate), inside the gain row.
     - minor
     - The patch draws Cf1 on inn at 35 um instead of 30.25 um (1.37 to 1.84 pF, about -2.5 dB),
       and its header gives the new values.
     - the faults check; feedback_capacitor_too_large is caught by channel_typical (37.46 dB
       against 39 to 41 dB), and 2 of 2 faults are caught
     - yes
   * - 30
     - Figures of the plan were out of date. The 14 % gain error was the old reference's divider,
       while the loop gain of about -j6.3 at 1 kHz costs 1.2 %. Crosstalk of -60 dB needs at most
       1.14 kOhm of reference with 140 pF, not 1.6 kOhm. The scaled reference is 193 Ohm at
       1 kHz, and the larger capacitors add about 6,000 um2 of MIM per site.
     - minor
     - Corrected in the plan. No bench or row uses these figures.
     - none needed
     - not needed
   * - 31
     - Found by the first array run at tt. Each site's tap divider returns (out - vref) / 10 MOhm
       into vref, 10 nA at a 0.1 V tone, and the one-stage follower's output resistance is 1/gm of
       its pair, 117 kOhm over the run. Each tone put about 1.2 mV on vref, and each site's sample
       against vref moved by about 0.47 of it through the site electrode's imbalance against the
       shared reference. Crosstalk read -25.9 dB. vline wandered the same way with the line's
       resets.
     - serious, blocks array_crosstalk
     - The mid-rail follower got a second stage (4 uA PMOS common source, 25 pF Miller, pair tail
       0.25 uA), so vref carries 42 uV rms over the run in place of 3.1 mV. Crosstalk went to
       -59.5 dB (vline at 80 pF) and -58.5 dB (vline at 160 pF, tones interleaved) at tt, and
       -56.9 dB at ss. The
       remaining reading is not explained by vref, vc or the line
       (doc/failures/shared_vref_crosstalk.md). The channel's power went from 14.7 to 19.2 uW
       at tt, and the mid-rail block's 5.76 uA is over its budget of 3 uA; in the array one
       follower serves eight sites.
     - array_crosstalk at every corner; follower_phase_margin with 2 pF, 45 pF and 162 pF
     - yes, row unmet after three recorded attempts (signoff/pending)
   * - 32
     - The array bench's operating point fell back to a transient. The line and the ADC's
       capacitor float under reset, the ADC model's flip-flop had two stable states, and with
       eight sites gmin stepping needed more than 100 iterations a step and steps of a third
       at ss. Icarus inside d_cosim cannot run twice, and at ss a step cut back to a clock edge
       after Icarus had taken it gave a time reversal, which voids the run.
     - minor, blocks every array figure
     - A digital clock, the transient as the deck's only analysis with its first point bounded as
       the operating point, 1 GOhm of ADC input bias, itl1 = 2000, gmin steps of a tenth with the
       KLU solver in the array deck and of a third in the sparse noise deck, and a step
       end on every clock edge at which the sequencer's outputs move. The noise deck runs first
       with site 0's gate open and starts the closed gate from that point
       (doc/failures/array_operating_point.md).
     - the array and array_noise benches at every corner
     - yes
   * - 33
     - Settle does not bring out to its DC level. It leaves out at vref + N Vos, and out then drifts
       by the residual-current part of the offset, the inn part with tau_L and the inp part with
       the inp pole (35 to 114 ms), so rows to the DC level could not fail at nominal nor pass near
       the offset budget. Resetting inp at a gain change replaces a 10 ms drift by an 88 ms one
       (the plan's estimate at tt, 60 mV of inp-side offset).
     - serious
     - The settle rows measure the return to recording, out back inside its offset budget and
       staying there. A gain change closes the inn gate alone (settle_inn). Each bench prints the
       time to within 10 mV of out's level 1 s later with and without settle, and the datasheet gives
       recovery against offset (make recovery at tt). There settle lengthens that time at 40 dB,
       and at 94 % of the budget out leaves it from 34 to 94 ms after the artefact.
     - settle_recovery at both settings and gain_change_settle (currents into inn and inp near the
       budget), every corner; make recovery at tt
     - yes
   * - 34
     - A drawn site breaks the kit's recommended MIM total (MIM.gR, 174,800 um2 a chip), which
       signoff's DRC holds. Today's site has about 199,000 um2 of MIM, and each Cin is one device
       over MIM.g's 5625 um2.
     - serious
     - Planned with the drawn site: Cin of about 115 pF a side in units of at most 5625 um2, the
       pair re-sized for it, the noise row's cap at 5.7 uVrms at nine points.
     - DRC of krespike_input and of the site tile; noise at nine points. make area prints the
       site's MIM (200,201 um2) and fails while it is over the budget. On a copy, Cin in 25 units of
       4.70 pF met the noise cap (5.547 uVrms at ff, 1.08 V), but array_noise lost its released
       operating point (doc/failures/array_noise_released_point.md, signoff/pending site_mim)
     - no, not drawn yet
   * - 35
     - The impedance check has no margin against the MIM corners. omega Cz V is absolute, and the
       corners scale Cz by 1.1 and 0.9, so a fixed correction reads about +10 % at ss and -10 % at
       ff before any other error.
     - serious
     - The row allows 15 % uncorrected, the post script corrects for the node by the datasheet's
       formula with fixed values (8.33 pF, -30 degrees), and the bench prints the error after a
       one-point calibration against a 200 kOhm load in the same run.
     - impedance_error with the bench's site model and its double layer at 0.5 nF and 2 nF, every
       corner
     - yes
   * - 36
     - The OTA loop in settle has 37 to 45 degrees of phase margin at 40 dB. With the inn gate
       closed the feedback factor rises about tenfold below a zero near 11 kHz, and the crossover
       lands on its flank.
     - serious
     - rhigh in series with the inn gate. The plan's 2 MOhm gave 52 degrees at ff on the loop bench,
       so it is 3.5 MOhm (doc/failures/settle_phase_margin.md).
     - settle_phase_margin and settle_phase_margin_low_gain, every corner; the planted fault
       settle_resistor_length_mistyped fails settle_phase_margin
     - yes
   * - 37
     - CI time was under-budgeted. About twelve more MOS a site take the array from 24 to about
       33 minutes a corner, and the quiet-victim runs add three more.
     - serious
     - The complements of settle and zsel are made once for the array (krespike_settle_drive and
       one inverter pair a site for zsel). The array bench runs 1.8 ms and the quiet-victim bench
       1.5 ms, and CI prints each bench's time and the sum on two cores.
     - the bench times in the CI log
     - yes
   * - 38
     - Parking zdrive on vss steps the electrode by vref at selection (29 mV at out, decaying over
       about 0.1 s), and Cz on the site side alone unbalances the inputs for CMRR.
     - minor
     - zdrive parks on zpark, a quiet input at ztest's DC level. A dummy Cz goes from the reference
       input to zpark.
     - the cmrr row over mismatch; the impedance bench prints out's step at selection
     - yes
   * - 39
     - A quiet-victim record of one aggressor cycle cannot separate tone from drift (the two terms
       correlate at -0.78).
     - minor
     - The aggressor is 2 kHz and the record 1.05 ms from 0.45 ms, two whole cycles. The bench
       prints the same fit at 7 kHz, where no tone lies, as its floor, and the fit is tested on
       synthetic records with a known leak and drift.
     - array_crosstalk's printed floor; tests/test_array.py
     - yes
   * - 40
     - Found by the first array run with the settle gates. d_cosim does not run Icarus at the
       operating point, so settle read 0 there while the RTL holds it under reset. With every gate
       open and a floating settle node and zdrive a site, dynamic gmin stepping failed at tt.
     - minor, blocks every array figure
     - settle is the RTL's settle or not rst_n in XSPICE, as the RTL gives under reset, with a
       nodeset for settle_tap and zdrive (doc/failures/array_settle_operating_point.md).
     - the array, array_crosstalk and array_noise benches at every corner
     - yes
   * - 41
     - Found by array_noise at ff. With the settle pmos wells on vdd, the released operating point
       was not found from the held one.
     - minor
     - Each well sits on its gate's far side (vref, settle_tap), as the units' wells do
       (doc/failures/settle_gate_wells.md).
     - array_noise at every corner; noise at nine points
     - yes
   * - 42
     - Found by the array bench at tt once reset held settle. Tones that run while settle holds inp
       at vref are stored on Cin at the release, up to 100 mV at out, and the level check failed.
     - minor
     - The tones start at settle's release with zero phase, and the records start at 0.45 ms. The
       datasheet gives the stored signal as a property of settle (doc/failures/settle_release_tone.md).
     - the array and array_crosstalk benches at every corner
     - yes
   * - 43
     - With settle held, each OTA amplified vref's motion into its tap divider, whose foot returned
       it to vref: 45.4 degrees at ff.
     - fails a locked row
     - Feet on vfoot, a follower of vref (doc/failures/follower_settle_loop.md).
     - follower_phase_margin_array_settle, foot_follower_phase_margin
     - yes
