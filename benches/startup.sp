krespikeamp start-up from a supply ramp
.include circuits/krespike_input.sp
.include circuits/krespike_settle_drive.sp
.include circuits/krespike_ota_core.sp
.include circuits/krespike_ota_stage2.sp
.include circuits/krespike_ota.sp
.include circuits/krespike_servo.sp
.include circuits/krespike_bias.sp
.include circuits/krespike_midrail.sp
.include circuits/krespike_foot_follower.sp
.include circuits/krespike_channel.sp
.include benches/parts.sp

* Every node starts at zero and the supply ramps in 100 us. The run is long because the input nodes
* finish on the pseudo-resistors, whose resistance rises as they approach balance.
vdd vdd 0 pwl(0 0 100u {vdd})
vsite site 0 dc 0
vbath bath 0 dc 0
vgain gain_drive 0 {gain_low*vdd}
Xbench site bath gain_drive out sample vref vdd 0 krespike_bench_site

.control
* The operating point at zero supply is trivial, so abstol goes back to 1 pA here. At the 0.1 nA that the
* other benches need, the nodes behind tera-ohm elements wander during the ramp and the step collapses.
* reltol is tightened as well. At the default, the step collapsed at the site electrode's seal node while
* out slewed up, about 0.5 ms in, once the channel had the shared reference and a 7.4 pF Cc.
option method=gear abstol=1e-12 reltol=1e-4
save v(out) v(vref) v(xbench.xchannel.inp) v(xbench.xchannel.inn) v(xbench.xchannel.vc) v(vdd)
tran 10u 4 0 1m
let input_error = v(xbench.xchannel.inp) - v(vref)
let output_error = v(out) - v(vref)
meas tran input_end find input_error at=4
meas tran input_before find input_error at=3
meas tran output_end find output_error at=4
meas tran output_before find output_error at=3
let input_drift = 1000 * abs(input_end - input_before)
let output_drift = 1000 * abs(output_end - output_before)
let output_end_mv = 1000 * output_end
let input_end_mv = 1000 * input_end
echo "startup_input_mv = $&input_end_mv"
echo "startup_output_mv = $&output_end_mv"
echo "startup_input_drift_mv = $&input_drift"
echo "startup_output_drift_mv = $&output_drift"
write startup.raw v(out) v(vref) v(xbench.xchannel.inp) v(xbench.xchannel.inn) v(xbench.xchannel.vc)

* WITH THE RESET'S SETTLE
* settle follows the supply up and falls 320 us after the ramp, as the sequencer holds it when reset is
* released at the end of the ramp.
let supply = v(vdd)[length(v(vdd)) - 1]
alter @v.xbench.vsettle[pwl] = [ 0 0 100u $&supply 420u $&supply 420.002u 0 ]
save v(out) v(vref) v(xbench.settle)
tran 10u 4 0 1m
write startup_reset.raw v(out) v(vref) v(xbench.settle)
.endc
.end
