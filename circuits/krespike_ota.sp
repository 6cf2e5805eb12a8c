* krespike_ota
.subckt krespike_ota inp inn out vbp vbpc gain_low vdd vss

* FIRST STAGE
Xcore inp inn d1 vbp vdd vss krespike_ota_core

* SECOND STAGE AND COMPENSATION
Xstage2 d1 out vbp vbpc gain_low vdd vss krespike_ota_stage2

.ends krespike_ota
