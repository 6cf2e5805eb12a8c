* krespike_settle_drive
.subckt krespike_settle_drive settle settle_inn inp_gate inp_gate_n inn_gate inn_gate_n vdd vss

* INP GATE
Xinp_n inp_gate_n settle vdd vss sg13g2_inv_2                ; eight sites' pmos gates in the array
Xinp inp_gate inp_gate_n vdd vss sg13g2_inv_2

* INN GATE
* The inn gate closes with either request, so that a gain change can hold inn alone.
Xinn_n inn_gate_n settle settle_inn vdd vss sg13g2_nor2_1
Xinn inn_gate inn_gate_n vdd vss sg13g2_inv_2
.ends krespike_settle_drive
