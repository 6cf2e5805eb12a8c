krespike_ota_core transconductance of the input pair, core alone
.include circuits/krespike_ota_core.sp
.include benches/parts.sp

* SUPPLY AND BIAS
* One PMOS unit as a diode for the reference current gives vbp, so the two-unit tail carries 2 uA.
vdd vdd 0 {vdd}
vref_supply vdd ref_source 0
Xiref vbp vdd 0 krespike_bench_iref
XMref vbp vbp ref_source ref_source sg13_lv_pmos w=30u l=2u ng=1

* INPUTS AT MID-RAIL
vinp inp 0 dc {vdd/2} ac 0.5
vinn inn 0 dc {vdd/2} ac -0.5

* OUTPUT HELD AT THE MIRROR LEVEL
* d1 follows the diode node d2 through a buffer, so the pair is balanced and the current into
* vhold is the short-circuit output current.
Ehold hold 0 xdut.d2 0 1
vhold d1 hold 0

Xdut inp inn d1 vbp vdd 0 krespike_ota_core

.control
op
let tail_ua = 1e6 * (-i(vdd) - i(vref_supply))
let d2_v = v(xdut.d2)
let tail_vsd_v = v(vdd) - v(xdut.cs)
echo "tail_ua = $&tail_ua"
echo "d2_v = $&d2_v"
echo "tail_vsd_v = $&tail_vsd_v"

ac lin 1 10 10
let gm1_us = 1e6 * mag(i(vhold))
echo "gm1_us = $&gm1_us"
.endc
.end
