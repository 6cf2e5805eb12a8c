* krespike_channel
.subckt krespike_channel electrode reference out vref iref gain_low vdd vss
Xbias iref vbp vbpc vbn vdd vss krespike_bias
Xmidrail vref vbn vdd vss krespike_midrail
Xinput electrode reference inp inn out vref vc vpr gain_low vdd vss krespike_input
Xota inp inn out vbp vbpc gain_low vdd vss krespike_ota
Xservo vref vc vpr vbp vbn vdd vss krespike_servo
.ends krespike_channel
