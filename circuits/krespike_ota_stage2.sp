* krespike_ota_stage2
.subckt krespike_ota_stage2 d1 out vbp vbpc gain_low vdd vss

* OUTPUT STAGE
XM6 out d1 vss vss sg13_lv_nmos w=16u l=40u ng=16          ; twice the mirror at the tail current, so d1 sits at the mirror's Vgs
XM7 src7 vbp vdd vdd sg13_lv_pmos w=60u l=2u ng=2         ; two bias units, the tail current
XM8 out vbpc src7 vdd sg13_lv_pmos w=60u l=1u ng=2        ; cascode, sized like the bias cascode units
XCc d1 out cap_cmim w=70.1u l=70.1u                        ; 7.4 pF, f_H = beta gm1 / (2 pi Cc) centred between ss at iref 0.9 and ff at 1.1

* GAIN SETTING
* At 34 dB the feedback factor doubles, so Cc2 doubles the Miller capacitance to hold f_H. At 40 dB its
* plate is parked on vss, not on vref, so that no disturbance of vref reaches d1.
XCc2 d1 ccplate cap_cmim w=70.1u l=70.1u                   ; matched to XCc
Xinv gain_high gain_low vdd vss sg13g2_inv_1
XMcc_out_n ccplate gain_low out vss sg13_lv_nmos w=2u l=0.13u ng=1      ; 36 kOhm at ss, pole near 600 kHz with Cc2
XMcc_out_p ccplate gain_high out vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMcc_vss_n ccplate gain_high vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMcc_vss_p ccplate gain_low vss vdd sg13_lv_pmos w=2u l=0.13u ng=1

.ends krespike_ota_stage2
