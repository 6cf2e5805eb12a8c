* Stand-ins for the cells of tiny.v with the kit's port order. Only the ports, and which of them reach gates alone, matter here.
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
.subckt sg13g2_buf_1 X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XP0 net1 A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN1 X net1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP1 X net1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
XN0 Y A net1 VSS sg13_lv_nmos w=0.74u l=0.13u
XN1 net1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
XN0 net1 net1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP0 L_HI net1 VDD VDD sg13_lv_pmos w=0.66u l=0.13u
.ends
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B
+ VDD VSS
XN0 Q D VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XN1 Q_N CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XN2 Q RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XN0 Q D VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XN1 Q CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XN2 Q RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends
