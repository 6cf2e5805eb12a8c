* krespike_input
.subckt krespike_input electrode reference inp inn out vref vc vpr vss

* COUPLING AND FEEDBACK CAPACITORS
XCinp inp electrode cap_cmim w=258u l=258u                 ; 100 pF, gate shot noise falls as 1/Cin, and 10 % of Ce
XCinn inn reference cap_cmim w=258u l=258u                 ; matched to XCinp
XCfp inp vref cap_cmim w=24.5u l=24.5u                     ; 0.90 pF, Cin/Cf of 111 makes up the electrode divider and the loop gain
XCfn inn out cap_cmim w=24.5u l=24.5u                      ; matched to XCfp

* PSEUDO-RESISTORS
* Whole copies of the vpr diode's unit, so that each unit's zero-bias conductance is the diode's unit
* current over UT at every corner. Each well sits on the low-impedance end.
* Two units per side, about 1 nS. With less, the output's DC transresistance to a current at inn
* (tap ratio over conductance) was so high that ngspice's gmin stepping failed at ss, and no other
* setting found the operating point. Both sides keep the same conductance, so that a common shift
* of inp and inn from vref does not reach the output.
XMprp1 inp vpr vref vref sg13_lv_pmos w=0.15u l=40u ng=1   ; sets the inp bias
XMprp2 inp vpr vref vref sg13_lv_pmos w=0.15u l=40u ng=1
XMprn1 inn vpr tap tap sg13_lv_pmos w=0.15u l=40u ng=1     ; seen through a tenth of the swing, f_L near 20 Hz
XMprn2 inn vpr tap tap sg13_lv_pmos w=0.15u l=40u ng=1

* RECOVERY UNITS
* Diode-connected units that conduct only beyond about Vsg0, after a large step at the site.
XMrecp inp inp vref vref sg13_lv_pmos w=0.15u l=40u ng=1   ; pulls inp up to vref
XMrecn vref vref inp vref sg13_lv_pmos w=0.15u l=40u ng=1  ; pulls inp down, well on vref to keep it off the input

* TAP DIVIDER
XRtop out tap vss rhigh w=0.5u l=3044u                     ; 9 MOhm
XRbottom tap vref vss rhigh w=0.5u l=338u                  ; 1 MOhm, tap at a tenth of out - vref

* GATE-CURRENT SINKS
* PMOS in their own wells on the input nodes, because an NMOS sink leaks more than the gate current at
* tt and ff even with its gate at vss.
XSp vss vc inp inp sg13_lv_pmos w=8u l=10u ng=8            ; eight replica units, subthreshold, carries the pair's gate current
XSn vss vc inn inn sg13_lv_pmos w=8u l=10u ng=8            ; matched to XSp

* WIRE ESTIMATES
Cw_inp inp vss 30f                                         ; Cin top plate to the pair
Cw_inn inn vss 30f
Cw_ep electrode vss 2p                                     ; Cin bottom plate to substrate, 0.03 fF/um2
Cw_en reference vss 2p                                     ; Cin bottom plate to substrate
Cw_tap tap vss 5f
.ends krespike_input
