krespikeamp array of eight sites through the site multiplexer, 1.8 ms with the sequencer acting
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

* Each site's own tone, 1 mV peak (0.1 V at out), at frequencies whose second and third harmonics miss
* every other tone. Sites next to each other in the sequence are at least 300 Hz apart, so that what one
* leaves on the line is not read against a tone of nearly the same frequency.
.param site0_amplitude=1m site1_amplitude=1m site2_amplitude=1m site3_amplitude=1m site4_amplitude=1m
+ site5_amplitude=1m site6_amplitude=1m site7_amplitude=1m
.param tone0_hz=1000 tone1_hz=1400 tone2_hz=1100 tone3_hz=1600 tone4_hz=1200 tone5_hz=1750 tone6_hz=1300 tone7_hz=1850

.include benches/array_surround.sp

.control
* RUN
* The transient is the deck's only analysis, because Icarus cannot run the sequencer twice. Its first
* point is the operating point that the post script bounds.
save v(vdd) v(held) v(sample) v(frame) v(line) v(vref) v(xarray.vline) i(vdd)
save v(xarray.xservo.gate) v(xarray.vc) v(xarray.xservo.xamp.tail) v(xarray.inp_gate)
save v(xarray.inp0) v(xarray.inn0) v(xarray.inp1) v(xarray.inn1) v(xarray.inp2) v(xarray.inn2) v(xarray.inp3) v(xarray.inn3) v(xarray.inp4) v(xarray.inn4) v(xarray.inp5) v(xarray.inn5) v(xarray.inp6) v(xarray.inn6) v(xarray.inp7) v(xarray.inn7)
save v(xarray.out0) v(xarray.out1) v(xarray.out2) v(xarray.out3) v(xarray.out4) v(xarray.out5) v(xarray.out6) v(xarray.out7)
save v(xarray.xmux.xgate0.on) v(xarray.xmux.xgate0.off) v(xarray.xmux.xgate1.on) v(xarray.xmux.xgate1.off) v(xarray.xmux.xgate2.on) v(xarray.xmux.xgate2.off) v(xarray.xmux.xgate3.on) v(xarray.xmux.xgate3.off) v(xarray.xmux.xgate4.on) v(xarray.xmux.xgate4.off) v(xarray.xmux.xgate5.on) v(xarray.xmux.xgate5.off) v(xarray.xmux.xgate6.on) v(xarray.xmux.xgate6.off) v(xarray.xmux.xgate7.on) v(xarray.xmux.xgate7.off) v(xarray.xmux.xreset.on) v(xarray.xmux.xreset.off)
tran 10n 1.8m 0 250n
write array.raw
.endc
.end
