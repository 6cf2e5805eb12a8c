* krespike_input
.subckt krespike_input electrode reference inp inn out vref vc vss

* COUPLING AND FEEDBACK CAPACITORS
XCinp inp electrode cap_cmim w=258u l=258u                 ; 100 pF, gate shot noise falls as 1/Cin, and 10 % of Ce
XCinn inn reference cap_cmim w=258u l=258u                 ; matched to XCinp
XCfp inp vref cap_cmim w=24.5u l=24.5u                     ; 0.90 pF, Cin/Cf of 111 makes up the electrode divider and the loop gain
XCfn inn out cap_cmim w=24.5u l=24.5u                      ; matched to XCfp

* PSEUDO-RESISTORS
Xprp inp vref krespike_input_pseudo
Xprn inn out krespike_input_pseudo

* GATE-CURRENT SINKS
* PMOS in their own wells on the input nodes, because an NMOS sink leaks more than the gate current at
* tt and ff even with its gate at vss.
XSp vss vc inp inp sg13_lv_pmos w=8u l=10u ng=8            ; eight replica units, subthreshold, carries the pair's gate current
XSn vss vc inn inn sg13_lv_pmos w=8u l=10u ng=8            ; matched to XSp

* WIRE ESTIMATES
Cw_inp inp vss 30f                                         ; wire estimate, Cin top plate to the pair
Cw_inn inn vss 30f                                         ; wire estimate
Cw_ep electrode vss 2p                                     ; Cin bottom plate to substrate, 0.03 fF/um2
Cw_en reference vss 2p                                     ; Cin bottom plate to substrate
.ends krespike_input

* Four stages of two diode-connected PMOS in antiparallel, each in its own well on its source. Antiparallel
* stages conduct residual current of either sign within a few UT per stage, so the input nodes cannot drift
* across the tail headroom.
.subckt krespike_input_pseudo a b
XM1a n1 n1 a a sg13_lv_pmos w=0.3u l=4u ng=1               ; narrow and long, about 5 GOhm per string at ff and 70 C
XM1b a a n1 n1 sg13_lv_pmos w=0.3u l=4u ng=1
XM2a n2 n2 n1 n1 sg13_lv_pmos w=0.3u l=4u ng=1
XM2b n1 n1 n2 n2 sg13_lv_pmos w=0.3u l=4u ng=1
XM3a n3 n3 n2 n2 sg13_lv_pmos w=0.3u l=4u ng=1
XM3b n2 n2 n3 n3 sg13_lv_pmos w=0.3u l=4u ng=1
XM4a b b n3 n3 sg13_lv_pmos w=0.3u l=4u ng=1
XM4b n3 n3 b b sg13_lv_pmos w=0.3u l=4u ng=1
.ends krespike_input_pseudo
