krespikeamp gate-current servo loop gain
.include circuits/krespike_input.sp
.include circuits/krespike_ota_core.sp
.include circuits/krespike_ota.sp
.include circuits/krespike_servo.sp
.include circuits/krespike_bias.sp
.include circuits/krespike_midrail.sp
.include circuits/krespike_channel.sp
.include benches/parts.sp

* The servo loop is opened between the amplifier output, which also drives both input sinks, and the
* replica sink gate.
vdd vdd 0 {vdd}
vsite site 0 dc 0
vbath bath 0 dc 0
Xsite site electrode 0 krespike_bench_electrode
Xbath bath reference 0 krespike_bench_electrode
Xbias iref vbp vbpc vbn vdd 0 krespike_bias
Xmidrail vref vbn vdd 0 krespike_midrail
Xinput electrode reference inp inn out vref vc 0 krespike_input
Xota inp inn out vbp vbpc vdd 0 krespike_ota
Xreplica gate vcreplica vbp vdd 0 krespike_servo_replica
Xamp gate vref vc vbp vdd 0 krespike_servo_amp
Xiref iref vdd 0 krespike_bench_iref
Xmux out sample vdd 0 krespike_bench_mux
vinject vcreplica vc dc 0 ac 1

.control
op
ac dec 20 1e-3 1meg
let loop = -v(vc) / v(vcreplica)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac unity_gain when loop_db=0 fall=last
meas ac phase_at_unity find loop_deg at=unity_gain
meas ac loop_dc find loop_db at=1e-3
let margin = 180 + phase_at_unity
echo "phase_margin_deg = $&margin"
echo "unity_gain_hz = $&unity_gain"
echo "loop_gain_low_db = $&loop_dc"
.endc
.end
