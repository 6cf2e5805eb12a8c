.subckt krespike_midrail_follower in fb out vbn vdd vss

* INPUT PAIR
* The loop closes on the mirror diode's side, because the output stage inverts.
XMN1 mirror fb tail vss sg13_lv_nmos w=10u l=32u ng=1    ; long, the pair drains differ by up to 0.13 V
XMN2 stage in tail vss sg13_lv_nmos w=10u l=32u ng=1     ; matches XMN1
XMN3 tail vbn vss vss sg13_lv_nmos w=5u l=32u ng=1       ; a quarter vbn unit, 0.25 uA, so that gm1 / Cc sits under gm6 / C of the line rail

* MIRROR LOAD
* The mirror Vsg is placed near vdd/2 so that both pair drains sit close to
* vref. A wider mirror leaves XMN1 at a higher drain and offsets vref by
* several mV through drain-induced barrier lowering.
XMP1 mirror mirror vdd vdd sg13_lv_pmos w=3u l=14u ng=1  ; Vsg about 0.58 V at 0.5 uA
XMP2 stage mirror vdd vdd sg13_lv_pmos w=3u l=14u ng=1   ; matches XMP1

* OUTPUT STAGE
* The line's resets return the line's charge into vline, and every site's settle gate charges its Cin
* from vref. With one stage the output resistance was 1/gm of the pair, 117 kOhm, which put every
* site's tone on vref through its tap divider. Two stages divide 1/gm6 by the loop gain.
XMP6 out stage vdd vdd sg13_lv_pmos w=8u l=1u ng=2       ; short, so that its pole sits above the unity gain
XMN7 out vbn vss vss sg13_lv_nmos w=20u l=8u ng=4        ; four vbn units, 4 uA
XCc stage out cap_cmim w=129u l=129u                     ; 25 pF, unity gain near 23 kHz, under gm6 over the line rail's 162 pF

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
