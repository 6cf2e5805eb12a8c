* krespike_servo
.subckt krespike_servo vref vc vpr vbp vbn vdd vss
Xreplica gate vc vbp vdd vss krespike_servo_replica
Xamp gate vref vc vbp vdd vss krespike_servo_amp
Xpseudo vref vpr vbn vss krespike_servo_pseudo
.ends krespike_servo

* A copy of one input device at the pair's current, with its own copy of the mirror diode and of
* the sink. Its gate node integrates gate current less sink current, so the amplifier holds it at
* vref by moving vc.
.subckt krespike_servo_replica gate vc vbp vdd vss
XMsrc src vbp vdd vdd sg13_lv_pmos w=30u l=2u ng=1          ; one bias unit, the current of one pair device
XMrep drain gate src src sg13_lv_pmos w=200u l=3u ng=16   ; copy of XM1
XMload drain drain vss vss sg13_lv_nmos w=8u l=40u ng=8    ; copy of the mirror diode, so the drain sits where d2 does
XMsink vss vc gate gate sg13_lv_pmos w=2u l=20u ng=2       ; copy of each input sink
XCint gate vss cap_cmim w=36u l=36u                        ; 2 pF, sets the loop crossover with the amplifier gain
Cw_gate gate vss 10f
.ends krespike_servo_replica

* Weak-inversion PMOS pair with an NMOS mirror. The output is on the sense side, so vc falls as sense
* rises and the PMOS sinks draw more.
.subckt krespike_servo_amp sense ref vc vbp vdd vss
XMtail tail vbp vdd vdd sg13_lv_pmos w=30u l=2u ng=1        ; one bias unit, 1 uA
XMa vc sense tail tail sg13_lv_pmos w=20u l=2u ng=1        ; sense side
XMb vb ref tail tail sg13_lv_pmos w=20u l=2u ng=1          ; reference side
XMla vc vb vss vss sg13_lv_nmos w=2u l=16u ng=1             ; mirror, output at vc, long against the drain step to vb
XMlb vb vb vss vss sg13_lv_nmos w=2u l=16u ng=1             ; mirror diode
Cw_vc vc vss 10f                                           ; vc runs to both sinks
.ends krespike_servo_amp

* Diode of pseudo-resistor units at vref fed by a PTAT current, so that a unit gated from vpr has a
* zero-bias conductance of the diode's unit current over UT.
.subckt krespike_servo_pseudo vref vpr vbn vss
XMdiode vpr vpr vref vref sg13_lv_pmos w=192u l=40u ng=1280 ; 1280 units, about 13 pA each
XMfeed vpr vbn vss vss sg13_lv_nmos w=0.6u l=60u ng=1       ; W/L of 0.016 vbn units, about 16 nA
Cw_vpr vpr vss 10f
.ends krespike_servo_pseudo
