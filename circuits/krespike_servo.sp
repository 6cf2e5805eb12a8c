* krespike_servo
.subckt krespike_servo vref vc vbp vdd vss
Xreplica gate vc vbp vdd vss krespike_servo_replica
Xamp gate vref vc vbp vdd vss krespike_servo_amp
.ends krespike_servo

* Half of an input device at the pair's current density, with its own load slice. Its gate node
* integrates gate current less sink current, so the amplifier holds it at vref by moving vc.
.subckt krespike_servo_replica gate vc vbp vdd vss
XMsrc src vbp vdd vdd sg13_lv_pmos w=30u l=2u ng=1          ; one bias unit, 1 uA, a tail finger's current
XMrep drain gate src src sg13_lv_pmos w=62.5u l=4u ng=5    ; five fingers of the pair's ten
XMload drain drain vss vss sg13_lv_nmos w=4u l=40u ng=4    ; half the mirror diode, same Vgs, so the same Vgd
XMsink vss vc gate gate sg13_lv_pmos w=4u l=10u ng=4       ; half of each input sink
XCint gate vss cap_cmim w=36u l=36u                        ; 2 pF, sets the loop crossover with the amplifier gain
Cw_gate gate vss 10f                                       ; wire estimate
.ends krespike_servo_replica

* Weak-inversion PMOS pair with an NMOS mirror. The output is on the sense side, so vc falls as sense
* rises and the PMOS sinks draw more.
.subckt krespike_servo_amp sense ref vc vbp vdd vss
XMtail tail vbp vdd vdd sg13_lv_pmos w=7.5u l=2u ng=1       ; a quarter of a bias unit, 250 nA
XMa vc sense tail tail sg13_lv_pmos w=20u l=2u ng=1        ; sense side
XMb vb ref tail tail sg13_lv_pmos w=20u l=2u ng=1          ; reference side
XMla vc vb vss vss sg13_lv_nmos w=1u l=4u ng=1             ; mirror, output at vc
XMlb vb vb vss vss sg13_lv_nmos w=1u l=4u ng=1             ; mirror diode
Cw_vc vc vss 10f                                           ; wire estimate, vc runs to both sinks
.ends krespike_servo_amp
