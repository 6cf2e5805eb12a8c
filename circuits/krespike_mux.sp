* krespike_mux
.subckt krespike_mux out0 out1 out2 out3 out4 out5 out6 out7 line vline sel0 sel1 sel2 sel3 sel4 sel5
+ sel6 sel7 line_reset vdd vss

* SITE GATES
Xgate0 out0 line sel0 vdd vss krespike_mux_gate
Xgate1 out1 line sel1 vdd vss krespike_mux_gate
Xgate2 out2 line sel2 vdd vss krespike_mux_gate
Xgate3 out3 line sel3 vdd vss krespike_mux_gate
Xgate4 out4 line sel4 vdd vss krespike_mux_gate
Xgate5 out5 line sel5 vdd vss krespike_mux_gate
Xgate6 out6 line sel6 vdd vss krespike_mux_gate
Xgate7 out7 line sel7 vdd vss krespike_mux_gate

* LINE RESET
Xreset vline line line_reset vdd vss krespike_mux_reset

* WIRE ESTIMATES
Cw_line line vss 100f                                      ; line past eight sites to the pad
.ends krespike_mux

* The sequencer's level reaches the pmos first and the nmos one inverter later, so both edges of the
* gate follow the same cell delays.
.subckt krespike_mux_gate site line select vdd vss
Xoff off select vdd vss sg13g2_inv_1
Xon on off vdd vss sg13g2_inv_1
XMn site on line vss sg13_lv_nmos w=2u l=0.13u ng=1        ; 36 kOhm with the pmos at ss mid-rail, 72 ns into 2 pF
XMp site off line vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends krespike_mux_gate

.subckt krespike_mux_reset rail line select vdd vss
Xoff off select vdd vss sg13g2_inv_2
Xon on off vdd vss sg13g2_inv_2
XMn rail on line vss sg13_lv_nmos w=8u l=0.13u ng=2        ; 9 kOhm at ss, the line within 0.1 % of vline in 312 ns
XMp rail off line vdd sg13_lv_pmos w=8u l=0.13u ng=2
.ends krespike_mux_reset
