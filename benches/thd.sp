krespikeamp distortion at 4 mVpp and 1 kHz
.include circuits/krespike_input.sp
.include circuits/krespike_ota_core.sp
.include circuits/krespike_ota.sp
.include circuits/krespike_servo.sp
.include circuits/krespike_bias.sp
.include circuits/krespike_midrail.sp
.include circuits/krespike_channel.sp
.include benches/parts.sp
.include benches/opcheck.sp

vdd vdd 0 {vdd}
* The 4 mVpp tone is switched on after the operating-point check, whose transient must see a quiet site.
vsite site 0 dc 0 sin(0 0 1k)
vbath bath 0 dc 0
Xbench site bath out sample vref vdd 0 krespike_bench_site

.control
alter @vsite[sin] = [ 0 2m 1k ]
option method=gear
save v(out) v(vref)
tran 2u 30m 0 2u
write thd.raw v(out) v(vref)
.endc
.end
