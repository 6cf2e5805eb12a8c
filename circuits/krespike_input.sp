* krespike_input
.subckt krespike_input electrode reference inp inn out vref vfoot vc vpr gain_low settle settle_n settle_inn
+ settle_inn_n ztest zpark zsel zsel_n vdd vss

* COUPLING AND FEEDBACK CAPACITORS
XCinp inp electrode cap_cmim w=305u l=305u                 ; 140 pF, every current at the input refers to the site as 1/Cin
XCinn inn reference cap_cmim w=305u l=305u                 ; matched to XCinp
XCfp inp vref cap_cmim w=30.25u l=30.25u                   ; Cf1, 1.37 pF, 40.0 dB at tt less the loop's 1 kHz loss
XCfn inn out cap_cmim w=30.25u l=30.25u                    ; matched to XCfp
XCfp2 inp vref cap_cmim w=30.25u l=30.25u                  ; inp sees what inn sees in both settings
XCfn2 inn plate cap_cmim w=30.25u l=30.25u                 ; Cf2 = Cf1, so the gain halves to 34 dB

* GAIN SETTING
* Cf2's far plate goes to out at 34 dB and to vref at 40 dB, so inn sees the same capacitance in both
* settings. The switches sit on driven nodes only, never on inp or inn, where their junctions would leak.
Xinv gain_high gain_low vdd vss sg13g2_inv_1
XMplate_out_n plate gain_low out vss sg13_lv_nmos w=1u l=0.13u ng=1     ; 72 kOhm at ss, pole far above f_H
XMplate_out_p plate gain_high out vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMplate_ref_n plate gain_high vref vss sg13_lv_nmos w=1u l=0.13u ng=1
XMplate_ref_p plate gain_low vref vdd sg13_lv_pmos w=1u l=0.13u ng=1

* PSEUDO-RESISTORS
* Whole copies of the vpr diode's unit, so that each unit's zero-bias conductance is the diode's unit
* current over UT at every corner. Each well sits on the low-impedance end.
* Two units per side, about 1 nS. With less, the output's DC transresistance to a current at inn
* (tap ratio over conductance) was so high that ngspice's gmin stepping failed at ss, and no other
* setting found the operating point. Both sides keep the same conductance, so that a common shift
* of inp and inn from vref does not reach the output.
XMprp1 inp vpr vref vref sg13_lv_pmos w=0.15u l=40u ng=1   ; sets the inp bias
XMprp2 inp vpr vref vref sg13_lv_pmos w=0.15u l=40u ng=1
XMprn1 inn vpr tap tap sg13_lv_pmos w=0.15u l=40u ng=1     ; seen through a tenth of the swing, f_L near 13 Hz
XMprn2 inn vpr tap tap sg13_lv_pmos w=0.15u l=40u ng=1

* RECOVERY UNITS
* Diode-connected units that conduct only beyond about Vsg0, after a large step at the site.
XMrecp inp inp vref vref sg13_lv_pmos w=0.15u l=40u ng=1   ; pulls inp up to vref
XMrecn vref vref inp vref sg13_lv_pmos w=0.15u l=40u ng=1  ; pulls inp down, well on vref to keep it off the input

* TAP DIVIDER
XRtop out tap vss rhigh w=0.5u l=3044u                     ; 9 MOhm
XRbottom tap vfoot vss rhigh w=0.5u l=338u                 ; 1 MOhm, tap at a tenth of out - vfoot, vfoot following vref

* SETTLE GATES
* Closed in parallel with the units after an artefact: inp to vref, inn to the tap. The inn gate closes
* with settle or settle_inn, which the level above combines. Both gates put the same diffusion on their
* input node, so their leakage matches between inp and inn. Each pmos well sits on the gate's far side,
* as the units' wells do, so that its p+ on the input is held at nearly zero bias. With the wells on vdd,
* the array's operating point with the gates open was not found at ff.
XMsettle_p_n inp settle vref vss sg13_lv_nmos w=0.5u l=0.13u ng=1       ; 144 kOhm with the pmos at ss mid-rail, inp within 5 tau in 160 us
XMsettle_p_p inp settle_n vref vref sg13_lv_pmos w=0.5u l=0.13u ng=1
XMsettle_n_n inn settle_inn settle_tap vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; matched to the inp gate
XMsettle_n_p inn settle_inn_n settle_tap settle_tap sg13_lv_pmos w=0.5u l=0.13u ng=1
XRsettle settle_tap tap vss rhigh w=0.5u l=1183u                         ; 3.5 MOhm, OTA loop at 60 degrees at ff while inn is held (52 with 2 MOhm)

* IMPEDANCE CHECK
* Cz injects omega Cz V of the test tone into the electrode while the site is chosen, and otherwise
* parks on zpark, which sits at ztest's DC level so that selection does not step the electrode. The
* dummy on the reference keeps the two inputs alike for common mode.
XCz electrode zdrive cap_cmim w=18.2u l=18.2u                           ; 0.5 pF, 0.31 nA into the site at 1 kHz and 0.1 V
XCz_dummy reference zpark cap_cmim w=18.2u l=18.2u                      ; matched to XCz
XMz_test_n zdrive zsel ztest vss sg13_lv_nmos w=0.5u l=0.13u ng=1       ; far below Cz's 320 MOhm at 1 kHz
XMz_test_p zdrive zsel_n ztest vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMz_park_n zdrive zsel_n zpark vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMz_park_p zdrive zsel zpark vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* GATE-CURRENT SINKS
* PMOS in their own wells on the input nodes, because an NMOS sink leaks more than the gate current at
* tt and ff even with its gate at vss.
XSp vss vc inp inp sg13_lv_pmos w=2u l=20u ng=2            ; its drain junction leaks 2 pA at ff whatever vc is, under the 5 pA it carries at iref 0.9
XSn vss vc inn inn sg13_lv_pmos w=2u l=20u ng=2            ; matched to XSp

* WIRE ESTIMATES
Cw_inp inp vss 30f                                         ; Cin top plate to the pair
Cw_inn inn vss 30f
Cw_ep electrode vss 2.8p                                   ; Cin bottom plate to substrate, 0.03 fF/um2
Cw_en reference vss 2.8p                                   ; Cin bottom plate to substrate
Cw_plate plate vss 35f                                     ; Cf2 bottom plate and the switches
Cw_out out vss 30f                                         ; Cf1 bottom plate
Cw_tap tap vss 5f
Cw_settle_tap settle_tap vss 40f                          ; the settle resistor's body
Cw_zdrive zdrive vss 20f                                   ; Cz bottom plate and the selector
.ends krespike_input
