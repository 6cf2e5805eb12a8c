krespikeamp distortion at 0.4 Vpp output and 1 kHz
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
* 4 mVpp at 40 dB and 8 mVpp at 34 dB, the same 0.4 Vpp at the output. The tone is switched on after
* the operating-point check, whose transient must see a quiet site.
vsignal signal 0 dc 0
Bsite site 0 V = v(signal) * {2m * (1 + gain_low)} * sin(2 * pi * 1k * time)
vbath bath 0 dc 0
vgain gain_drive 0 {gain_low*vdd}
Xbench site bath gain_drive out sample vref vdd 0 krespike_bench_site

.control
alter vsignal dc = 1
option method=gear
save v(out) v(vref)
tran 2u 30m 0 2u
write thd.raw v(out) v(vref)
.endc
.end
