krespike bias block check
.include circuits/krespike_bias.sp
.include benches/parts.sp

* SUPPLY AND REFERENCE
.param iref_scale=1
Vdd vdd 0 {vdd}
Viref iref iref_sink 0       ; reads the reference current
Xiref iref_sink vdd 0 krespike_bench_iref scale={iref_scale}

* BLOCK
Xbias iref vbp vbpc vbn vdd 0 krespike_bias

* TEST UNITS
XMP1 pmos_mid vbp vdd vdd sg13_lv_pmos w=30u l=2u ng=1
XMP2 pmos_out vbpc pmos_mid vdd sg13_lv_pmos w=30u l=1u ng=1
Vpmos pmos_out 0 0.5
XMN1 nmos_out vbn 0 0 sg13_lv_nmos w=5u l=8u ng=1
Vnmos nmos_out 0 0.3

.control
op
let iref_ua = 1e6*i(Viref)
let vbp_v = v(vbp)
let vbpc_v = v(vbpc)
let vbn_v = v(vbn)
let unit_vsd_v = v(vdd) - v(xbias.ref_mid)
let pmos_unit_ratio = i(Vpmos)/i(Viref)
let nmos_unit_ratio = -i(Vnmos)/i(Viref)
let bias_supply_ua = 1e6*(-i(Vdd) - i(Vpmos))
echo "iref_ua = $&iref_ua"
echo "vbp_v = $&vbp_v"
echo "vbpc_v = $&vbpc_v"
echo "vbn_v = $&vbn_v"
echo "unit_vsd_v = $&unit_vsd_v"
echo "pmos_unit_ratio = $&pmos_unit_ratio"
echo "nmos_unit_ratio = $&nmos_unit_ratio"
echo "bias_supply_ua = $&bias_supply_ua"
let pmos_op = i(Vpmos)
set op_plot = $curplot

* PMOS COMPLIANCE
* Highest drain voltage at which the cascoded unit still gives 99 % of its
* current at a 0.5 V drain.
dc Vpmos 0 1.4 0.005
let pmos_rel = i(Vpmos)/{$op_plot}.pmos_op
let pmos_compliance_v = -1
meas dc pmos_compliance_v when pmos_rel=0.99 fall=1
if pmos_compliance_v < 0
  echo "Error: no compliance crossing"
  quit 1
end
echo "pmos_compliance_v = $&pmos_compliance_v"

* SUPPLY SWEEP
dc Vdd 1.08 1.32 0.01
let pmos_ratio = i(Vpmos)/i(Viref)
let nmos_ratio = -i(Vnmos)/i(Viref)
let vsd = v(vdd) - v(xbias.ref_mid)
let pmos_ratio_min = vecmin(pmos_ratio)
let pmos_ratio_max = vecmax(pmos_ratio)
let nmos_ratio_min = vecmin(nmos_ratio)
let nmos_ratio_max = vecmax(nmos_ratio)
let unit_vsd_min_v = vecmin(vsd)
let unit_vsd_max_v = vecmax(vsd)
echo "pmos_ratio_min = $&pmos_ratio_min"
echo "pmos_ratio_max = $&pmos_ratio_max"
echo "nmos_ratio_min = $&nmos_ratio_min"
echo "nmos_ratio_max = $&nmos_ratio_max"
echo "unit_vsd_min_v = $&unit_vsd_min_v"
echo "unit_vsd_max_v = $&unit_vsd_max_v"
.endc
.end
