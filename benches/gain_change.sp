krespikeamp gain change, 40 dB to 34 dB and back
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

* The sequencer switches to 34 dB at t_low and back to 40 dB at t_high, each edge in 2 ns into the
* bench's 10 kOhm line. The first edge comes after the operating-point check, whose transient must see
* the setting still. The post script needs each wait (0.4 s, then 0.3 s to the end of the run) to last
* ten tau_L of the setting it enters.
.param t_low=30m t_high=430m
* Current into inn that moves out towards the offset budget, for runs outside sign-off only
.param inn_current=0

vdd vdd 0 {vdd}
vsite site 0 dc 0 ac 1
vbath bath 0 dc 0
vgain gain_drive 0 dc 0 pwl(0 0 {t_low} 0 {t_low + 2n} {vdd} {t_high} {vdd} {t_high + 2n} 0)
Iinn 0 xbench.xchannel.inn dc {inn_current}
Xbench site bath gain_drive out sample vref vdd 0 krespike_bench_site

.control
op
let supply = v(vdd)
set supply_v = "$&supply"
save v(out) v(vref) v(xbench.gain_low)

* LOWER CORNER AT 40 DB
* Each setting has its own meas names, because a failed meas would keep the value of the other.
ac dec 20 1e-4 1e4
let gain = vdb(out)
meas ac gain_40db_db find gain at=1e3
meas ac first_40db_db find gain at=1e-4
let level_40db_db = gain_40db_db - 3
meas ac corner_40db_hz when gain=level_40db_db rise=1
if first_40db_db < gain_40db_db - 10
  echo "f_low_40db_hz = $&corner_40db_hz"
else
  echo "ac sweep at 40 dB starts within 10 dB of midband, f_low_40db_hz not printed"
end

* LOWER CORNER AT 34 DB
alter vgain dc = $supply_v
ac dec 20 1e-4 1e4
let gain = vdb(out)
meas ac gain_34db_db find gain at=1e3
meas ac first_34db_db find gain at=1e-4
let level_34db_db = gain_34db_db - 3
meas ac corner_34db_hz when gain=level_34db_db rise=1
if first_34db_db < gain_34db_db - 10
  echo "f_low_34db_hz = $&corner_34db_hz"
else
  echo "ac sweep at 34 dB starts within 10 dB of midband, f_low_34db_hz not printed"
end

* BOTH EDGES
* Back to 40 dB for the transient's operating point, where the pwl also begins
alter vgain dc = 0
option method=gear
tran 100u 730m 0 100u
write gain_change.raw v(out) v(vref) v(xbench.gain_low)
.endc
.end
