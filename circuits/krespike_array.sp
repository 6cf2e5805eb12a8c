* krespike_array
.subckt krespike_array electrode0 electrode1 electrode2 electrode3 electrode4 electrode5 electrode6
+ electrode7 reference mux_out sample frame clk rst_n gain_low_req vref iref vdd vss

* SHARED BIAS
Xbias iref vbp vbpc vbn vdd vss krespike_bias
Xmidrail vref vbn vdd vss krespike_midrail
Xservo vref vc vpr vbp vbn vdd vss krespike_servo

* LINE RAIL
* Every line reset dumps the last site's level from the line and the ADC's 2 pF into vline, and the
* next site starts from what is left. The rail is held apart from vref and decoupled for that, as far
* as the follower's phase margin allows (63 to 65 degrees with 162 pF).
Xline_rail vline vbn vdd vss krespike_midrail
XCline vline vss cap_cmim w=326u l=326u                    ; 160 pF, a dump of 0.2 V from 2 pF moves vline by 2.5 mV

* SITES
Xinput0 electrode0 reference inp0 inn0 out0 vref vc vpr gain_low vdd vss krespike_input
Xota0 inp0 inn0 out0 vbp vbpc gain_low vdd vss krespike_ota
Xinput1 electrode1 reference inp1 inn1 out1 vref vc vpr gain_low vdd vss krespike_input
Xota1 inp1 inn1 out1 vbp vbpc gain_low vdd vss krespike_ota
Xinput2 electrode2 reference inp2 inn2 out2 vref vc vpr gain_low vdd vss krespike_input
Xota2 inp2 inn2 out2 vbp vbpc gain_low vdd vss krespike_ota
Xinput3 electrode3 reference inp3 inn3 out3 vref vc vpr gain_low vdd vss krespike_input
Xota3 inp3 inn3 out3 vbp vbpc gain_low vdd vss krespike_ota
Xinput4 electrode4 reference inp4 inn4 out4 vref vc vpr gain_low vdd vss krespike_input
Xota4 inp4 inn4 out4 vbp vbpc gain_low vdd vss krespike_ota
Xinput5 electrode5 reference inp5 inn5 out5 vref vc vpr gain_low vdd vss krespike_input
Xota5 inp5 inn5 out5 vbp vbpc gain_low vdd vss krespike_ota
Xinput6 electrode6 reference inp6 inn6 out6 vref vc vpr gain_low vdd vss krespike_input
Xota6 inp6 inn6 out6 vbp vbpc gain_low vdd vss krespike_ota
Xinput7 electrode7 reference inp7 inn7 out7 vref vc vpr gain_low vdd vss krespike_input
Xota7 inp7 inn7 out7 vbp vbpc gain_low vdd vss krespike_ota

* MULTIPLEXER
Xmux out0 out1 out2 out3 out4 out5 out6 out7 mux_out vline sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ line_reset vdd vss krespike_mux

* SEQUENCER
Xsequencer clk rst_n gain_low_req sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 line_reset sample_logic
+ frame_logic gain_low_logic vdd vss krespike_sequencer
Xgain_buffer gain_low gain_low_logic vdd vss sg13g2_buf_2  ; sixteen gain-setting inverters and 48 switch gates
Xsample_buffer sample sample_logic vdd vss sg13g2_buf_2
Xframe_buffer frame frame_logic vdd vss sg13g2_buf_2
.ends krespike_array
