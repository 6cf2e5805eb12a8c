.subckt krespike_bias iref vbp vbpc vbn vdd vss

* REFERENCE DIODE
XMP1 ref_mid iref vdd vdd sg13_lv_pmos w=30u l=2u ng=1    ; vbp unit, 1 uA in weak inversion
XMP2 iref vbpc ref_mid vdd sg13_lv_pmos w=30u l=1u ng=1   ; vbpc unit, holds the diode at the sources' Vsd
XR1 iref vbp vss rhigh w=1u l=2u                          ; short link to the vbp line, no DC current

* CASCODE GATE
* The branch from XMP3 has no cascode, so it conducts whatever vbpc is and the
* operating point has no zero-current solution.
XMP3 start vbp vdd vdd sg13_lv_pmos w=30u l=2u ng=1       ; vbp unit
XMN1 start start vss vss sg13_lv_nmos w=5u l=8u ng=1      ; vbn unit as diode
XMN2 vbpc start vss vss sg13_lv_nmos w=5u l=8u ng=1       ; vbn unit, pulls the vbpc branch

* vbpc sits one resistor drop and one narrow PMOS diode below vdd. The resistor
* drop grows with the wcs sheet and the diode drop grows with temperature and
* the ff process, so the unit Vsd stays near 0.17 V at all three locked corners.
XR2 vdd shift vss rhigh w=1u l=75u                        ; 106 kOhm, about 0.12 V of the unit Vsd at tt
XMP4 vbpc vbpc shift vdd sg13_lv_pmos w=2.5u l=2u ng=1    ; W/L 1.25, about 0.05 V over the cascode Vsg at tt

* NMOS SINK GATE
XMP5 sink_mid vbp vdd vdd sg13_lv_pmos w=30u l=2u ng=1    ; vbp unit
XMP6 vbn vbpc sink_mid vdd sg13_lv_pmos w=30u l=1u ng=1   ; vbpc unit, keeps vbn over supply
XMN3 vbn vbn vss vss sg13_lv_nmos w=5u l=8u ng=1          ; vbn unit, long against drain-induced current rise

* WIRE LOADS
C1 vbp vss 5f     ; wire estimate
C2 vbpc vss 5f    ; wire estimate
C3 vbn vss 5f     ; wire estimate

.ends krespike_bias
