krespikeamp whole channel, 1 kHz tone and synthetic spike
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

* Tone of 100 uV peak with a spike whose trough is 60 uV at 25.5 ms, half width 0.4 ms, and a positive
* phase of a quarter of the trough 0.5 ms later. vsignal switches it on after the operating-point
* check, whose transient must see a quiet site.
.param tspike=25.5m
vdd vdd 0 {vdd}
vsignal signal 0 dc 0
Bsite site 0 V = v(signal)*(100u*sin(2*pi*1k*time) - 60u*exp(-pow((time-tspike)/0.24m, 2)) + 15u*exp(-pow((time-tspike-0.5m)/0.3m, 2)))
vbath bath 0 dc 0
vgain gain_drive 0 {gain_low*vdd}
Xbench site bath gain_drive out sample vref vdd 0 krespike_bench_site

.control
alter vsignal dc = 1
option method=gear
op
let shift = 1000 * (v(xbench.xchannel.inp) - v(vref))
echo "input_shift_mv = $&shift"
let offset = 1000 * (v(out) - v(vref))
echo "output_offset_mv = $&offset"
echo "spike_time_s = 25.5e-3"
save v(site) v(out) v(vref)
tran 2u 30m 0 2u
write channel.raw v(site) v(out) v(vref)
.endc
.end
