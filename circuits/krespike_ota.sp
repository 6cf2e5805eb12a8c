* krespike_ota
.subckt krespike_ota inp inn out vbp vbpc vdd vss

* FIRST STAGE
Xcore inp inn d1 vbp vdd vss krespike_ota_core

* SECOND STAGE
XM6 out d1 vss vss sg13_lv_nmos w=16u l=40u ng=16          ; twice the load density ratio, so 4 uA with no systematic offset
XM7 src7 vbp vdd vdd sg13_lv_pmos w=120u l=2u ng=4         ; four bias units, 4 uA
XM8 out vbpc src7 vdd sg13_lv_pmos w=120u l=1u ng=4        ; cascode, sized like the bias cascode units
XCc d1 out cap_cmim w=74.8u l=74.8u                        ; Miller capacitor, 8.4 pF puts f_H near 6.3 kHz

* WIRE ESTIMATES
Cw_out out vss 20f
.ends krespike_ota
