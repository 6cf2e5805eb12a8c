* krespike_ota
.subckt krespike_ota inp inn out vbp vbpc vdd vss

* FIRST STAGE
XMtail cs vbp vdd vdd sg13_lv_pmos w=120u l=2u ng=4        ; four bias units, 4 uA, W/L 60 keeps it in weak inversion with 0.12 V at ss
XM1 d1 inp cs cs sg13_lv_pmos w=125u l=4u ng=10            ; input pair, 500 um2 from the area sweep, L of 4 um keeps the gate current leaving the gate
XM2 d2 inn cs cs sg13_lv_pmos w=125u l=4u ng=10            ; matched to XM1
XM3 d1 d2 vss vss sg13_lv_nmos w=8u l=40u ng=8             ; mirror load, W/L 0.2 keeps gm3/gm1 low, 320 um2 against its flicker
XM4 d2 d2 vss vss sg13_lv_nmos w=8u l=40u ng=8             ; mirror diode on the inn side, output taken at d1

* SECOND STAGE
XM6 out d1 vss vss sg13_lv_nmos w=16u l=40u ng=16          ; twice the load density ratio, so 4 uA with no systematic offset
XM7 src7 vbp vdd vdd sg13_lv_pmos w=120u l=2u ng=4         ; four bias units, 4 uA
XM8 out vbpc src7 vdd sg13_lv_pmos w=120u l=1u ng=4        ; cascode, sized like the bias cascode units
XCc d1 out cap_cmim w=74.8u l=74.8u                        ; Miller capacitor, 8.4 pF puts f_H near 6.3 kHz

* WIRE ESTIMATES
Cw_cs cs vss 20f                                           ; wire estimate, pair common source
Cw_d1 d1 vss 10f                                           ; wire estimate
Cw_d2 d2 vss 10f                                           ; wire estimate
Cw_out out vss 20f                                         ; wire estimate
.ends krespike_ota
