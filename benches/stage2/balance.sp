krespike_ota_stage2 output current and gain, d1 at the core's level, out at mid-rail
.include circuits/krespike_ota_stage2.sp
.include circuits/krespike_bias.sp
.include benches/parts.sp

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
Xiref iref vdd 0 krespike_bench_iref
Xbias iref vbp vbpc vbn vdd 0 krespike_bias

* D1 AT THE CORE'S LEVEL
* A balanced core carries one bias unit's current in each half of its mirror, so one unit with its
* cascode into a copy of one half (XM4) sets the level that d1 takes.
XMunit unit vbp vdd vdd sg13_lv_pmos w=30u l=2u ng=1
XMunit_c mirror vbpc unit vdd sg13_lv_pmos w=30u l=1u ng=1
XMmirror mirror mirror 0 0 sg13_lv_nmos w=8u l=40u ng=8
Ed1 d1_level 0 mirror 0 1
vd1 d1 d1_level dc 0 ac 0

* OUTPUT HELD AT MID-RAIL
vout out 0 dc {vdd/2} ac 0
vgain gain_low 0 0

Xdut d1 out vbp vbpc gain_low vdd 0 krespike_ota_stage2

.control
op
let d1_v = v(d1)
let source_vsd_v = v(vdd) - v(xdut.src7)
let output_current_na = 1e9 * i(vout)
echo "d1_v = $&d1_v"
echo "source_vsd_v = $&source_vsd_v"
echo "output_current_na = $&output_current_na"

* Short-circuit transconductance from d1, then the output conductance, both from the real part of
* the current at 0.1 Hz, which leaves out Cc's current
alter vd1 ac = 1
ac lin 1 0.1 0.1
let gm_us = -1e6 * real(i(vout))
echo "gm_us = $&gm_us"
set gm = "$&gm_us"
alter vd1 ac = 0
alter vout ac = 1
ac lin 1 0.1 0.1
let gout_ns = -1e9 * real(i(vout))
let stage_gain_db = 20 * log10(1000 * $gm / gout_ns)
echo "gout_ns = $&gout_ns"
echo "stage_gain_db = $&stage_gain_db"
.endc
.end
