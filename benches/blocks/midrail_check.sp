krespike mid-rail block check
.include circuits/krespike_midrail.sp
.include circuits/krespike_foot_follower.sp
.include circuits/krespike_bias.sp
.include benches/parts.sp

* SUPPLY AND REFERENCE
.param iref_scale=1
Vdd vdd 0 {vdd}
Vmidrail vdd vdd_midrail dc 0 ac 1     ; supply current of the block, and the noise input
Vfoot vdd vdd_foot dc 0                ; supply current of the foot follower
Xiref iref vdd 0 krespike_bench_iref scale={iref_scale}

* BLOCKS
Xbias iref vbp vbpc vbn vdd 0 krespike_bias
Xmidrail vref vbn vdd_midrail 0 krespike_midrail
Xfoot vref vfoot vfoot vbn vdd_foot 0 krespike_foot_follower

* CHANNEL LOAD ON VREF
Cload vref 0 2p     ; feedback capacitors of the input network and wiring
Cwire vref 0 5f     ; wire estimate

* EIGHT TAP DIVIDERS ON VFOOT
Rfeet vfoot vref 1.25meg noisy=0    ; each divider's 10 MOhm to an output at vref

.control
op
let half = v(vdd)/2
let vref_v = v(vref)
let vref_error_mv = 1000*(v(vref) - half)
let tap_error_mv = 1000*(v(xmidrail.tap) - half)
let follower_offset_mv = 1000*(v(vref) - v(xmidrail.tap))
let midrail_supply_ua = 1e6*i(Vmidrail)
let foot_offset_mv = 1000*(v(vfoot) - v(vref))
let foot_supply_ua = 1e6*i(Vfoot)
echo "vref_v = $&vref_v"
echo "vref_error_mv = $&vref_error_mv"
echo "tap_error_mv = $&tap_error_mv"
echo "follower_offset_mv = $&follower_offset_mv"
echo "midrail_supply_ua = $&midrail_supply_ua"
echo "foot_offset_mv = $&foot_offset_mv"
echo "foot_supply_ua = $&foot_supply_ua"

* VREF NOISE, BIAS INCLUDED
noise v(vref) Vmidrail dec 40 50 5k
let vref_noise_uvrms = 1e6*onoise_total
echo "vref_noise_uvrms = $&vref_noise_uvrms"
.endc
.end
