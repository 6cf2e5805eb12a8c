krespikeamp gate-current servo loop gain
.include circuits/krespike_input.sp
.include circuits/krespike_settle_drive.sp
.include circuits/krespike_ota_core.sp
.include circuits/krespike_ota_stage2.sp
.include circuits/krespike_ota.sp
.include circuits/krespike_servo.sp
.include circuits/krespike_bias.sp
.include circuits/krespike_midrail.sp
.include circuits/krespike_foot_follower.sp
.include benches/parts.sp

* SERVO WITH ITS LOOP OPENED
* The loop is opened between the amplifier output, which still drives both input sinks, and the
* replica sink gate. That gate is a light load, so the voltage ratio is the loop gain.
.subckt servo_opened vref vc vpr vbp vbn vdd vss
Xreplica gate replica_vc vbp vdd vss krespike_servo_replica
Xamp gate vref vc vbp vdd vss krespike_servo_amp
Xpseudo vref vpr vbn vss krespike_servo_pseudo
Vinject replica_vc vc dc 0 ac 1
.ends servo_opened

.subckt servo_channel electrode reference out vref iref gain_low vdd vss
Xbias iref vbp vbpc vbn vdd vss krespike_bias
Xmidrail vref vbn vdd vss krespike_midrail
Xfoot vref vfoot vfoot vbn vdd vss krespike_foot_follower
Xinput electrode reference inp inn out vref vfoot vc vpr gain_low inp_gate inp_gate_n inn_gate inn_gate_n
+ ztest zpark zsel_gate zsel_gate_n vdd vss krespike_input
Xota inp inn out vbp vbpc gain_low vdd vss krespike_ota
Xservo vref vc vpr vbp vbn vdd vss servo_opened

* MODES, from bench parameters
Vsettle settle vss {settle*vdd}
Vsettle_inn settle_inn vss {settle_inn*vdd}
Vzsel zsel vss {zsel*vdd}
Vztest ztest vss {vdd/2}
Vzpark zpark vss {vdd/2}
Xsettle settle settle_inn inp_gate inp_gate_n inn_gate inn_gate_n vdd vss krespike_settle_drive
Xzsel_n zsel_gate_n zsel vdd vss sg13g2_inv_1
Xzsel zsel_gate zsel_gate_n vdd vss sg13g2_inv_1
.ends servo_channel

.subckt servo_site site bath gain_drive out sample vref vdd vss
Xsurround site bath electrode reference out sample iref gain_drive gain_low vdd vss krespike_bench_surround
Xchannel electrode reference out vref iref gain_low vdd vss servo_channel
.ends servo_site

vdd vdd 0 {vdd}
vsite site 0 dc 0
vbath bath 0 dc 0
vgain gain_drive 0 {gain_low*vdd}
Xbench site bath gain_drive out sample vref vdd 0 servo_site

.include benches/opcheck.sp
.control
ac dec 20 1e-3 1meg
let loop = -v(xbench.xchannel.vc) / v(xbench.xchannel.xservo.replica_vc)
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
