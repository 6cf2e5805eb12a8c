* krespike_array
.subckt krespike_array electrode0 electrode1 electrode2 electrode3 electrode4 electrode5 electrode6
+ electrode7 reference mux_out sample frame clk rst_n gain_low_req settle_req ztest zpark ztest_en
+ ztest_site2 ztest_site1 ztest_site0 vref iref vdd vss

* SHARED BIAS
Xbias iref vbp vbpc vbn vdd vss krespike_bias
Xmidrail vref vbn vdd vss krespike_midrail
Xfoot vref vfoot vfoot vbn vdd vss krespike_foot_follower
Xservo vref vc vpr vbp vbn vdd vss krespike_servo

* LINE RAIL
* Every line reset dumps the last site's level from the line and the ADC's 2 pF into vline, and the
* next site starts from what is left. The rail is held apart from vref and decoupled for that, as far
* as the follower's phase margin allows (63 to 65 degrees with 162 pF).
Xline_rail vline vbn vdd vss krespike_midrail
XCline vline vss cap_cmim w=326u l=326u                    ; 160 pF, a dump of 0.2 V from 2 pF moves vline by 2.5 mV

* SITES
Xinput0 electrode0 reference inp0 inn0 out0 vref vfoot vc vpr gain_low inp_gate inp_gate_n inn_gate
+ inn_gate_n ztest zpark zsel_gate0 zsel_gate_n0 vdd vss krespike_input
Xota0 inp0 inn0 out0 vbp vbpc gain_low vdd vss krespike_ota
Xinput1 electrode1 reference inp1 inn1 out1 vref vfoot vc vpr gain_low inp_gate inp_gate_n inn_gate
+ inn_gate_n ztest zpark zsel_gate1 zsel_gate_n1 vdd vss krespike_input
Xota1 inp1 inn1 out1 vbp vbpc gain_low vdd vss krespike_ota
Xinput2 electrode2 reference inp2 inn2 out2 vref vfoot vc vpr gain_low inp_gate inp_gate_n inn_gate
+ inn_gate_n ztest zpark zsel_gate2 zsel_gate_n2 vdd vss krespike_input
Xota2 inp2 inn2 out2 vbp vbpc gain_low vdd vss krespike_ota
Xinput3 electrode3 reference inp3 inn3 out3 vref vfoot vc vpr gain_low inp_gate inp_gate_n inn_gate
+ inn_gate_n ztest zpark zsel_gate3 zsel_gate_n3 vdd vss krespike_input
Xota3 inp3 inn3 out3 vbp vbpc gain_low vdd vss krespike_ota
Xinput4 electrode4 reference inp4 inn4 out4 vref vfoot vc vpr gain_low inp_gate inp_gate_n inn_gate
+ inn_gate_n ztest zpark zsel_gate4 zsel_gate_n4 vdd vss krespike_input
Xota4 inp4 inn4 out4 vbp vbpc gain_low vdd vss krespike_ota
Xinput5 electrode5 reference inp5 inn5 out5 vref vfoot vc vpr gain_low inp_gate inp_gate_n inn_gate
+ inn_gate_n ztest zpark zsel_gate5 zsel_gate_n5 vdd vss krespike_input
Xota5 inp5 inn5 out5 vbp vbpc gain_low vdd vss krespike_ota
Xinput6 electrode6 reference inp6 inn6 out6 vref vfoot vc vpr gain_low inp_gate inp_gate_n inn_gate
+ inn_gate_n ztest zpark zsel_gate6 zsel_gate_n6 vdd vss krespike_input
Xota6 inp6 inn6 out6 vbp vbpc gain_low vdd vss krespike_ota
Xinput7 electrode7 reference inp7 inn7 out7 vref vfoot vc vpr gain_low inp_gate inp_gate_n inn_gate
+ inn_gate_n ztest zpark zsel_gate7 zsel_gate_n7 vdd vss krespike_input
Xota7 inp7 inn7 out7 vbp vbpc gain_low vdd vss krespike_ota

* MULTIPLEXER
Xmux out0 out1 out2 out3 out4 out5 out6 out7 mux_out vline sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ line_reset vdd vss krespike_mux

* SEQUENCER
Xsequencer clk rst_n gain_low_req settle_req ztest_en ztest_site2 ztest_site1 ztest_site0 sel0 sel1 sel2
+ sel3 sel4 sel5 sel6 sel7 line_reset sample_logic frame_logic gain_low_logic settle settle_inn zsel0 zsel1
+ zsel2 zsel3 zsel4 zsel5 zsel6 zsel7 vdd vss krespike_sequencer
Xgain_buffer gain_low gain_low_logic vdd vss sg13g2_buf_2  ; sixteen gain-setting inverters and 48 switch gates
Xsample_buffer sample sample_logic vdd vss sg13g2_buf_2
Xframe_buffer frame frame_logic vdd vss sg13g2_buf_2

* MODE DRIVERS
* Settle's gate drives and their complements are made once for the eight sites, and each site's
* test selection once for that site.
Xsettle settle settle_inn inp_gate inp_gate_n inn_gate inn_gate_n vdd vss krespike_settle_drive
Xzsel_n0 zsel_gate_n0 zsel0 vdd vss sg13g2_inv_1
Xzsel0 zsel_gate0 zsel_gate_n0 vdd vss sg13g2_inv_1
Xzsel_n1 zsel_gate_n1 zsel1 vdd vss sg13g2_inv_1
Xzsel1 zsel_gate1 zsel_gate_n1 vdd vss sg13g2_inv_1
Xzsel_n2 zsel_gate_n2 zsel2 vdd vss sg13g2_inv_1
Xzsel2 zsel_gate2 zsel_gate_n2 vdd vss sg13g2_inv_1
Xzsel_n3 zsel_gate_n3 zsel3 vdd vss sg13g2_inv_1
Xzsel3 zsel_gate3 zsel_gate_n3 vdd vss sg13g2_inv_1
Xzsel_n4 zsel_gate_n4 zsel4 vdd vss sg13g2_inv_1
Xzsel4 zsel_gate4 zsel_gate_n4 vdd vss sg13g2_inv_1
Xzsel_n5 zsel_gate_n5 zsel5 vdd vss sg13g2_inv_1
Xzsel5 zsel_gate5 zsel_gate_n5 vdd vss sg13g2_inv_1
Xzsel_n6 zsel_gate_n6 zsel6 vdd vss sg13g2_inv_1
Xzsel6 zsel_gate6 zsel_gate_n6 vdd vss sg13g2_inv_1
Xzsel_n7 zsel_gate_n7 zsel7 vdd vss sg13g2_inv_1
Xzsel7 zsel_gate7 zsel_gate_n7 vdd vss sg13g2_inv_1
.ends krespike_array
