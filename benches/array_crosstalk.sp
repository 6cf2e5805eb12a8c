krespikeamp array crosstalk, site 3 driven and seven quiet victims, 1.5 ms with the sequencer acting
.include circuits/krespike_input.sp
.include circuits/krespike_settle_drive.sp
.include circuits/krespike_ota_core.sp
.include circuits/krespike_ota_stage2.sp
.include circuits/krespike_ota.sp
.include circuits/krespike_servo.sp
.include circuits/krespike_bias.sp
.include circuits/krespike_midrail.sp
.include circuits/krespike_foot_follower.sp
.include circuits/krespike_mux.sp
.include circuits/krespike_array.sp
.include benches/parts.sp
.include benches/sequencer_cosim.sp
.include benches/array_solver.sp

.model krespike_sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/krespike_sequencer.vvp"]

* Site 3 alone carries a tone, 1 mV peak (0.1 V at out), and the other seven sources are held at 0 V.
* The record from the release of reset's settle to the end holds more than two whole cycles, so that
* the fit tells the tone from a drift.
.param site0_amplitude=0 site1_amplitude=0 site2_amplitude=0 site3_amplitude=1m site4_amplitude=0
+ site5_amplitude=0 site6_amplitude=0 site7_amplitude=0
.param tone0_hz=1000 tone1_hz=1000 tone2_hz=1000 tone3_hz=2000 tone4_hz=1000 tone5_hz=1000 tone6_hz=1000 tone7_hz=1000

.include benches/array_surround.sp

.control
* RUN
* The transient is the deck's only analysis, because Icarus cannot run the sequencer twice. Its first
* point is the operating point that the post script bounds.
save v(vdd) v(held) v(sample) v(frame) v(vref) v(xarray.vline)
save v(xarray.xservo.gate) v(xarray.vc) v(xarray.xservo.xamp.tail) v(xarray.inp_gate)
save v(xarray.inp0) v(xarray.inn0) v(xarray.inp1) v(xarray.inn1) v(xarray.inp2) v(xarray.inn2) v(xarray.inp3) v(xarray.inn3) v(xarray.inp4) v(xarray.inn4) v(xarray.inp5) v(xarray.inn5) v(xarray.inp6) v(xarray.inn6) v(xarray.inp7) v(xarray.inn7)
save v(xarray.out0) v(xarray.out1) v(xarray.out2) v(xarray.out3) v(xarray.out4) v(xarray.out5) v(xarray.out6) v(xarray.out7)
tran 10n 1.5m 0 250n
write array_crosstalk.raw
.endc
.end
