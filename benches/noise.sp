krespikeamp input-referred noise, 50 Hz to 5 kHz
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
vsite site 0 dc 0 ac 1
vbath bath 0 dc 0
vgain gain_drive 0 {gain_low*vdd}
Xbench site bath gain_drive out sample vref vdd 0 krespike_bench_site

.control
op
noise v(out) vsite dec 40 50 5k 1
set integrated_plot = $curplot
setplot previous
write noise1.raw all
setplot $integrated_plot
write noise2.raw all
let input_uv = inoise_total * 1e6
let output_uv = onoise_total * 1e6
echo "output_uvrms = $&output_uv"
.endc
.end
