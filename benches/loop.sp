krespikeamp OTA loop gain, broken at the gate of the inverting input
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

* CHANNEL WITH THE OTA LOOP OPENED
* The loop is broken between the feedback node inn and the OTA's inverting gate. A 0 V source there
* keeps the operating point, where one between the OTA output and its loads lost it. Middlebrook's
* voltage and current injections together account for the gate's loading of inn.
.subckt loop_channel electrode reference out vref iref gain_low vdd vss
Xbias iref vbp vbpc vbn vdd vss krespike_bias
Xmidrail vref vbn vdd vss krespike_midrail
Xfoot vref vfoot vfoot vbn vdd vss krespike_foot_follower
Xinput electrode reference inp inn out vref vfoot vc vpr gain_low inp_gate inp_gate_n inn_gate inn_gate_n
+ ztest zpark zsel_gate zsel_gate_n vdd vss krespike_input
Xota inp gate out vbp vbpc gain_low vdd vss krespike_ota
Xservo vref vc vpr vbp vbn vdd vss krespike_servo
Vinject inn gate dc 0 ac 0
Iinject 0 gate dc 0 ac 0

* MODES, from bench parameters
Vsettle settle vss {settle*vdd}
Vsettle_inn settle_inn vss {settle_inn*vdd}
Vzsel zsel vss {zsel*vdd}
Vztest ztest vss {vdd/2}
Vzpark zpark vss {vdd/2}
Xsettle settle settle_inn inp_gate inp_gate_n inn_gate inn_gate_n vdd vss krespike_settle_drive
Xzsel_n zsel_gate_n zsel vdd vss sg13g2_inv_1
Xzsel zsel_gate zsel_gate_n vdd vss sg13g2_inv_1
.ends loop_channel

.subckt loop_site site bath gain_drive out sample vref vdd vss
Xsurround site bath electrode reference out sample iref gain_drive gain_low vdd vss krespike_bench_surround
Xchannel electrode reference out vref iref gain_low vdd vss loop_channel
.ends loop_site

vdd vdd 0 {vdd}
vsite site 0 dc 0
vbath bath 0 dc 0
vgain gain_drive 0 {gain_low*vdd}
Xbench site bath gain_drive out sample vref vdd 0 loop_site

.include benches/opcheck.sp
.control
alter @v.xbench.xchannel.vinject[acmag] = 1
ac dec 20 1 100meg
write loop_voltage.raw v(xbench.xchannel.inn) v(xbench.xchannel.gate)
alter @v.xbench.xchannel.vinject[acmag] = 0
alter @i.xbench.xchannel.iinject[acmag] = 1
ac dec 20 1 100meg
write loop_current.raw i(v.xbench.xchannel.vinject)
.endc
.end
