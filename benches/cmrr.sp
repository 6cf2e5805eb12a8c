krespikeamp common-mode rejection at 1 kHz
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

* Both inputs behind the same site model, so that the figure is the channel's own rejection. With the
* probe's shared reference the site electrode alone converts common mode into a difference.
.param reference_scale=1

vdd vdd 0 {vdd}
vsite site 0 dc 0 ac 1
vbath bath 0 dc 0 ac 0
vgain gain_drive 0 {gain_low*vdd}
Xbench site bath gain_drive out sample vref vdd 0 krespike_bench_site

.control
op
ac lin 1 1k 1k
let differential = mag(v(out))
set differential_v = "$&differential"
alter vbath ac = 1
ac lin 1 1k 1k
let common = mag(v(out))
let cmrr = 20 * log10($differential_v / common)
echo "cmrr_db = $&cmrr"
.endc
.end
