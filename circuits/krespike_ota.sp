* krespike_ota
.subckt krespike_ota inp inn out vbp vbpc vdd vss

* FIRST STAGE
Xcore inp inn d1 vbp vdd vss krespike_ota_core

* SECOND STAGE
XM6 out d1 vss vss sg13_lv_nmos w=16u l=40u ng=16          ; twice the mirror at the tail current, so d1 sits at the mirror's Vgs
XM7 src7 vbp vdd vdd sg13_lv_pmos w=60u l=2u ng=2         ; two bias units, the tail current
XM8 out vbpc src7 vdd sg13_lv_pmos w=60u l=1u ng=2        ; cascode, sized like the bias cascode units
XCc d1 out cap_cmim w=53u l=53u                            ; Miller capacitor, 4.2 pF puts f_H near 6.3 kHz

* WIRE ESTIMATES
Cw_out out vss 20f
.ends krespike_ota
