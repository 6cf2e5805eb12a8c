krespikeamp gain change with the inn settle gate, 40 dB to 34 dB and back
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

* The sequencer switches to 34 dB at t_low and back to 40 dB at t_high, and holds settle_inn for eight
* frames (320 us) from each edge. The first edge comes after the operating-point check. Each wait lasts
* 1.11 s, because the post script reads out's level 1 s after the edge.
.param t_low=30m t_high=1.14 settle_hold=320u

* OFFSET NEAR THE BUDGET
* Equal currents out of inp and into inn put out below vref by 85 to 89 % of its offset budget at each
* corner's supply (about 62, 113 and 129 mV at ss, tt and ff). Both sides are driven, because settle_inn
* clears the inn part of the offset only, and the inp part stays behind the slower inp pole. The offset
* is put below vref because the edge to 40 dB took three to four times longer to come back from there
* than from the same offset above vref (0.12 to 0.25 ms against 0.04 to 0.07 ms).
.param offset_current={vdd < 1.14 ? 3.2p : (vdd < 1.26 ? 5.5p : 6.4p)}

vdd vdd 0 {vdd}
vsite site 0 dc 0
vbath bath 0 dc 0
vgain gain_drive 0 dc 0 pwl(0 0 {t_low} 0 {t_low + 2n} {vdd} {t_high} {vdd} {t_high + 2n} 0)
vsettle settle 0 dc 0
vsettle_inn settle_inn 0 dc 0 pwl(0 0 {t_low} 0 {t_low + 2n} {vdd} {t_low + settle_hold} {vdd}
+ {t_low + settle_hold + 2n} 0 {t_high} 0 {t_high + 2n} {vdd} {t_high + settle_hold} {vdd}
+ {t_high + settle_hold + 2n} 0)
vzsel zsel 0 dc 0
vztest ztest 0 {vdd/2}
vzpark zpark 0 {vdd/2}
Iinp xbench.xchannel.inp 0 dc {offset_current}
Iinn 0 xbench.xchannel.inn dc {offset_current}
Xbench site bath gain_drive settle settle_inn ztest zpark zsel out sample vref vdd 0 krespike_bench_modes

.control
* trtol is cut from 7 to 1, as in the artefact bench. reltol stays at its default, because at 1e-4 Newton
* accepted a false operating point with out on its rail here.
option method=gear trtol=1
save v(out) v(vref) v(xbench.gain_low) v(settle_inn)

* WITH SETTLE_INN
tran 10u 2.25 0 50u
write gain_change_settle.raw v(out) v(vref) v(xbench.gain_low) v(settle_inn)

* WITHOUT IT
alter @vsettle_inn[pwl] = [ 0 0 1 0 ]
tran 10u 2.25 0 50u
write gain_change_settle_plain.raw v(out) v(vref) v(xbench.gain_low) v(settle_inn)
.endc
.end
