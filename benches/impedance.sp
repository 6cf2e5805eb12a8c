krespikeamp electrode impedance check at 1 kHz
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

* The check reads at 40 dB, whose nominal gain the post script assumes. Site and bath are quiet, and
* settle is open.
vdd vdd 0 {vdd}
vsite site 0 dc 0
vbath bath 0 dc 0
vgain gain_drive 0 0
vsettle settle 0 0
vsettle_inn settle_inn 0 0

* TEST TONE
* The probe's DAC drives ztest through 10 kOhm and holds zpark at the same level through its own
* 10 kOhm. Cz is 320 MOhm at 1 kHz, so the source resistance costs nothing.
vdrive drive 0 dc {vdd/2} ac 0.1
Rdrive drive ztest 10k
vpark park 0 {vdd/2}
Rpark park zpark 10k

* The site stays chosen through the operating-point check and both readings. The selection step
* replaces this flat pwl.
vzsel zsel 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
Xbench site bath gain_drive settle settle_inn ztest zpark zsel out sample vref vdd 0 krespike_bench_modes

.control
let supply = v(vdd)[0]
set supply_v = "$&supply"
save v(out) v(vref) v(drive) v(zsel)

* SITE READING
ac lin 1 1k 1k
write impedance_site.raw v(out) v(vref) v(drive)
let site_rseal = @r.xbench.xsurround.xsite.rseal[resistance]
let site_re = @r.xbench.xsurround.xsite.re[resistance]
let site_ce = @c.xbench.xsurround.xsite.ce[capacitance]
let site_rspread = @r.xbench.xsurround.xsite.rspread[resistance]
echo "site_rseal_ohm = $&site_rseal"
echo "site_re_ohm = $&site_re"
echo "site_ce_f = $&site_ce"
echo "site_rspread_ohm = $&site_rspread"
set site_rseal_ohm = "$&site_rseal"
set site_re_ohm = "$&site_re"

* KNOWN LOAD
* The site model becomes 200 kOhm of its own noiseless resistors: Re at 1 Ohm shorts the double
* layer, and Rseal makes up the rest beside Rspread. The lead shunt stays as it is.
let load_rseal = 200e3 - 1 - site_rspread
alter r.xbench.xsurround.xsite.rseal = $&load_rseal
alter r.xbench.xsurround.xsite.re = 1
ac lin 1 1k 1k
write impedance_load.raw v(out) v(vref) v(drive)
let load_rseal = @r.xbench.xsurround.xsite.rseal[resistance]
let load_re = @r.xbench.xsurround.xsite.re[resistance]
let load_ce = @c.xbench.xsurround.xsite.ce[capacitance]
let load_rspread = @r.xbench.xsurround.xsite.rspread[resistance]
echo "load_rseal_ohm = $&load_rseal"
echo "load_re_ohm = $&load_re"
echo "load_ce_f = $&load_ce"
echo "load_rspread_ohm = $&load_rspread"
alter r.xbench.xsurround.xsite.rseal = $site_rseal_ohm
alter r.xbench.xsurround.xsite.re = $site_re_ohm

* SELECTION STEP
* out drifts by about 0.1 mV/ms from the operating point, far more than the step, so the transient
* is run twice from the same point, without and with the edge, and the post script reads the
* difference. Both runs share their breakpoints and a 1 us step, which holds them within tens of uV
* of each other (reltol=1e-4 moved them no closer, and lost the operating point at ss).
option method=gear
alter vzsel dc = 0
alter @vzsel[pwl] = [ 0 0 1m 0 1.01m 0 ]
tran 1u 3.1m 0 1u
write select_idle.raw v(out) v(vref) v(zsel)
alter @vzsel[pwl] = [ 0 0 1m 0 1.01m $supply_v ]
tran 1u 3.1m 0 1u
write select.raw v(out) v(vref) v(zsel)
.endc
.end
