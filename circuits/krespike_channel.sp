* krespike_channel
.subckt krespike_channel electrode reference out vref iref gain_low settle settle_inn ztest zpark zsel vdd vss
Xbias iref vbp vbpc vbn vdd vss krespike_bias
Xmidrail vref vbn vdd vss krespike_midrail
Xfoot vref vfoot vfoot vbn vdd vss krespike_foot_follower
Xinput electrode reference inp inn out vref vfoot vc vpr gain_low inp_gate inp_gate_n inn_gate inn_gate_n
+ ztest zpark zsel_gate zsel_gate_n vdd vss krespike_input
Xota inp inn out vbp vbpc gain_low vdd vss krespike_ota
Xservo vref vc vpr vbp vbn vdd vss krespike_servo

* MODE DRIVERS
Xsettle settle settle_inn inp_gate inp_gate_n inn_gate inn_gate_n vdd vss krespike_settle_drive
Xzsel_n zsel_gate_n zsel vdd vss sg13g2_inv_1
Xzsel zsel_gate zsel_gate_n vdd vss sg13g2_inv_1
.ends krespike_channel
