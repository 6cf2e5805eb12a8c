krespikeamp idle supply power
.include circuits/krespike_input.sp
.include circuits/krespike_settle_drive.sp
.include circuits/krespike_ota_core.sp
.include circuits/krespike_ota_stage2.sp
.include circuits/krespike_ota.sp
.include circuits/krespike_servo.sp
.include circuits/krespike_bias.sp
.include circuits/krespike_midrail.sp
.include circuits/krespike_foot_follower.sp
.include circuits/krespike_channel.sp
.include benches/parts.sp
.include benches/opcheck.sp

vdd vdd 0 {vdd}
vsite site 0 dc 0
vbath bath 0 dc 0
vgain gain_drive 0 {gain_low*vdd}
Xbench site bath gain_drive out sample vref vdd 0 krespike_bench_site

.control
option method=gear
tran 10u 5m
meas tran supply_a avg i(vdd) from=1m to=5m
meas tran supply_v avg v(vdd) from=1m to=5m
let power = -1e6 * supply_v * supply_a
echo "power_uw = $&power"
.endc
.end
