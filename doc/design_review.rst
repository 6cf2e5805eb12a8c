Design review
=============

The plan was reviewed against the specification before the first circuit, a second reading of the
plan added three cases on the gate-current servo, and a reading of the revised DC path of the inputs and
the drawn core added cases 15 to 19. Each case below was worked through by hand or by the
shortest simulation that shows it. The table keeps the failing case, how much it matters, what the
design does about it, and the bench or run that covers it. "Exists" says whether that bench or run is
in the project now.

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
       gate and sink noise as i / (omega Cin), and Cin is 100 pF.
     - devices/pmos_pair.sp at three corners; ac f_low_hz at ff; the noise bench's gate and sink
       parts; channel input_shift_mv; servo_loop
     - yes
   * - 2
     - A pseudo-resistor bound of 16 GOhm puts f_low at ss below a sweep that starts at 0.01 Hz.
     - risks lower_corner at ss
     - ac sweeps from 1e-4 Hz and prints no f_low_hz when its first point is within 10 dB of
       midband.
     - ac at every corner
     - yes
   * - 3
     - Pseudo-resistor distortion at 0.2 V peak can reach 0.55 % at ff for two devices.
     - risks thd at ff
     - The pseudo-resistor units on inn see a tenth of the output swing through the tap divider.
       THD is 0.15 to 0.16 % over corners and mismatch (thd bench, extracted core).
     - thd at every corner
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
     - krespike/model.py adds gate, sink and pseudo-resistor noise at both inputs.
     - model bench (model_agreement)
     - no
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
     - Single 60u/2u tail (two bias units) in weak inversion. ac prints tail_vsd_v, 0.18 V at ss.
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
     - ac crossing at iref of 0.9 and 1.1 (doc/crossings.md)
     - yes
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
       gs / g0 (0.44 to 1.14) and d1 - d2 (-2 to -6 mV). Two pseudo-resistor units per side lower
       the output's sensitivity to both.
     - output_offset_ss, _tt and _ff and thd_mismatch over ten samples at every corner
     - yes
   * - 17
     - A thermal target of 1.3 uVrms needs a tail of 8.6 uA, and the pair's gate and sink noise sum to
       2 Is whatever the drain voltage.
     - risks noise at ff
     - The tail was swept at 2, 3 and 4 uA with the revised DC path, and 2 uA gave the lowest noise at
       ff, because the gate current falls with Vsg faster than the thermal noise rises
       (doc/sizing.md).
     - noise at ff, split per device
     - yes, row unmet and pending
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

