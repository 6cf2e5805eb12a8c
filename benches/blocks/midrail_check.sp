krespike mid-rail block check
.include circuits/krespike_midrail.sp
.include circuits/krespike_bias.sp
.include benches/parts.sp

* SUPPLY AND REFERENCE
.param iref_scale=1
Vdd vdd 0 {vdd}
Vmidrail vdd vdd_midrail dc 0 ac 1     ; supply current of the block, and the noise input
Xiref iref vdd 0 krespike_bench_iref scale={iref_scale}

* BLOCKS
Xbias iref vbp vbpc vbn vdd 0 krespike_bias
Xmidrail vref vbn vdd_midrail 0 krespike_midrail

* CHANNEL LOAD ON VREF
Cload vref 0 2p     ; feedback capacitors of the input network and wiring
Cwire vref 0 5f     ; wire estimate

.control
op
let half = v(vdd)/2
let vref_v = v(vref)
let vref_error_mv = 1000*(v(vref) - half)
let tap_error_mv = 1000*(v(xmidrail.tap) - half)
let follower_offset_mv = 1000*(v(vref) - v(xmidrail.tap))
let midrail_supply_ua = 1e6*i(Vmidrail)
echo "vref_v = $&vref_v"
echo "vref_error_mv = $&vref_error_mv"
echo "tap_error_mv = $&tap_error_mv"
echo "follower_offset_mv = $&follower_offset_mv"
echo "midrail_supply_ua = $&midrail_supply_ua"

* VREF NOISE, BIAS INCLUDED
noise v(vref) Vmidrail dec 40 50 5k
let vref_noise_uvrms = 1e6*onoise_total
echo "vref_noise_uvrms = $&vref_noise_uvrms"
.endc
.end
