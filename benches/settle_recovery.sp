krespikeamp artefact recovery, a 100 mV site step followed by settle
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

* The step comes after the operating-point check, whose transient must see a quiet site. settle rises
* once the site is back at 0 V. Each record runs to 1.041 s, 1.01 s after the step's end, since the post
* script reads out's level 1 s after the end.
* The step goes below 0 V, because settle brought out back inside its budget two to four times more
* slowly after it than after the same step above 0 V (0.13 to 0.31 ms against 0.05 to 0.12 ms).
.param step_height=-0.1 t_step=30m step_width=1m step_edge=1u settle_hold=320u
.param t_end={t_step + step_width} t_release={t_end + step_edge}

vdd vdd 0 {vdd}
vsite site 0 dc 0 pwl(0 0 {t_step} 0 {t_step + step_edge} {step_height} {t_end} {step_height} {t_end + step_edge} 0)
vbath bath 0 dc 0
vgain gain_drive 0 {gain_low*vdd}
vsettle settle 0 dc 0 pwl(0 0 {t_release} 0 {t_release + 2n} {vdd} {t_release + settle_hold} {vdd}
+ {t_release + settle_hold + 2n} 0)
vsettle_inn settle_inn 0 dc 0
vzsel zsel 0 dc 0
vztest ztest 0 {vdd/2}
vzpark zpark 0 {vdd/2}

* OFFSET
* Zero here. The recovery curve sets it to move out's offset, with equal currents out of inp and into
* inn, as the gain-change bench does.
.param offset_current=0
Iinp xbench.xchannel.inp 0 dc {offset_current}
Iinn 0 xbench.xchannel.inn dc {offset_current}
Xbench site bath gain_drive settle settle_inn ztest zpark zsel out sample vref vdd 0 krespike_bench_modes

.control
* trtol is cut from 7 to 1. With the default, the step collapsed on the site electrode's seal node at tt
* and ff while out slewed back from its rail under settle. reltol stays at its default, because at 1e-4
* Newton accepted a false operating point of the channel with the gain-change bench's currents.
option method=gear trtol=1
save v(out) v(vref) v(site) v(settle)

* WITH SETTLE
tran 10u 1.041 0 50u
write settle_recovery.raw v(out) v(vref) v(site) v(settle)

* WITHOUT SETTLE
alter @vsettle[pwl] = [ 0 0 1 0 ]
tran 10u 1.041 0 50u
write settle_recovery_plain.raw v(out) v(vref) v(site) v(settle)
.endc
.end
