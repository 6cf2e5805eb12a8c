.subckt krespike_midrail_follower in fb out vbn vdd vss

* INPUT PAIR
XMN1 mirror in tail vss sg13_lv_nmos w=10u l=32u ng=1    ; long, the pair drains differ by up to 0.13 V
XMN2 out fb tail vss sg13_lv_nmos w=10u l=32u ng=1       ; matches XMN1
XMN3 tail vbn vss vss sg13_lv_nmos w=5u l=8u ng=1        ; vbn unit, 1 uA tail

* MIRROR LOAD
* The mirror Vsg is placed near vdd/2 so that both pair drains sit close to
* vref. A wider mirror leaves XMN1 at a higher drain and offsets vref by
* several mV through drain-induced barrier lowering.
XMP1 mirror mirror vdd vdd sg13_lv_pmos w=3u l=14u ng=1  ; Vsg about 0.58 V at 0.5 uA
XMP2 out mirror vdd vdd sg13_lv_pmos w=3u l=14u ng=1     ; matches XMP1

* OUTPUT LOAD
XC1 out vss cap_cmim w=45u l=45u                         ; 3 pF, dominant pole at the output

.ends krespike_midrail_follower


.subckt krespike_midrail vref vbn vdd vss

* DIVIDER
XR1 vdd tap vss rhigh w=1u l=424u                        ; 600 kOhm, 1 uA at 1.2 V
XR2 tap vss vss rhigh w=1u l=424u                        ; matches XR1
XC1 tap vss cap_cmim w=32u l=32u                         ; 1.5 pF tap filter

* FOLLOWER
XF1 tap vref vref vbn vdd vss krespike_midrail_follower

* WIRE LOADS
C1 vref vss 5f    ; wire estimate

.ends krespike_midrail
