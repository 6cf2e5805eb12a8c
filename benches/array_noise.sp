krespikeamp array noise at site 0 with its gate closed
.include circuits/krespike_input.sp
.include circuits/krespike_settle_drive.sp
.include circuits/krespike_ota_core.sp
.include circuits/krespike_ota_stage2.sp
.include circuits/krespike_ota.sp
.include circuits/krespike_servo.sp
.include circuits/krespike_bias.sp
.include circuits/krespike_midrail.sp
.include circuits/krespike_foot_follower.sp
.include circuits/krespike_mux.sp
.include circuits/krespike_array.sp
.include benches/parts.sp
.include benches/array_solver.sp
* The noise deck keeps the sparse solver, since KLU breaks .noise. With it the array deck's point at ss
* failed in the default gmin steps of a tenth and converged in steps of a third, which this deck keeps.
.options gminfactor=3

* Site 0's gate is held closed, the ADC tracks and the line carries site 0, as from the middle of
* period 2 to the hold. The levels enter the multiplexer's own drivers. The clock is the array deck's,
* high at the operating point, which holds the ADC tracking.
.subckt krespike_sequencer clk rst_n gain_low_req settle_req ztest_en ztest_site2 ztest_site1 ztest_site0
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 line_reset sample frame gain_low settle settle_inn
+ zsel0 zsel1 zsel2 zsel3 zsel4 zsel5 zsel6 zsel7 vdd vss
Vsel0 sel0 vss {vdd}
Vsel1 sel1 vss 0
Vsel2 sel2 vss 0
Vsel3 sel3 vss 0
Vsel4 sel4 vss 0
Vsel5 sel5 vss 0
Vsel6 sel6 vss 0
Vsel7 sel7 vss 0
Vline_reset line_reset vss 0
Vsample sample vss 0
Vframe frame vss 0
Vgain gain_low vss {gain_low*vdd}
Vsettle settle vss 0
Vsettle_inn settle_inn vss 0
Vzsel0 zsel0 vss 0
Vzsel1 zsel1 vss 0
Vzsel2 zsel2 vss 0
Vzsel3 zsel3 vss 0
Vzsel4 zsel4 vss 0
Vzsel5 zsel5 vss 0
Vzsel6 zsel6 vss 0
Vzsel7 zsel7 vss 0
.ends krespike_sequencer

* SUPPLIES
vdd vdd 0 {vdd}
vadc adc_vdd 0 {vdd}
Aclock 0 clk krespike_bench_clock
.model krespike_bench_clock d_osc(cntl_array=[-1 1] freq_array=[1.6meg 1.6meg] duty_cycle=0.5 init_phase=180)
vrst rst_n 0 {vdd}
vgain gain_low_req 0 {gain_low*vdd}
vsettle_req settle_req 0 0
vztest ztest 0 {vdd/2}
vzpark zpark 0 {vdd/2}
vztest_en ztest_en 0 0
vztest_site2 ztest_site2 0 0
vztest_site1 ztest_site1 0 0
vztest_site0 ztest_site0 0 0
Xiref iref vdd 0 krespike_bench_iref

* ELECTRODES
vbath bath 0 dc 0
Xreference bath reference 0 krespike_bench_electrode scale={reference_scale} rseal={reference_rseal} ce={reference_ce}
vsite0 site0 0 dc 0 ac 1
Xelectrode0 site0 electrode0 0 krespike_bench_electrode rseal={site_rseal} ce={site_ce}
vsite1 site1 0 dc 0
Xelectrode1 site1 electrode1 0 krespike_bench_electrode rseal={site_rseal} ce={site_ce}
vsite2 site2 0 dc 0
Xelectrode2 site2 electrode2 0 krespike_bench_electrode rseal={site_rseal} ce={site_ce}
vsite3 site3 0 dc 0
Xelectrode3 site3 electrode3 0 krespike_bench_electrode rseal={site_rseal} ce={site_ce}
vsite4 site4 0 dc 0
Xelectrode4 site4 electrode4 0 krespike_bench_electrode rseal={site_rseal} ce={site_ce}
vsite5 site5 0 dc 0
Xelectrode5 site5 electrode5 0 krespike_bench_electrode rseal={site_rseal} ce={site_ce}
vsite6 site6 0 dc 0
Xelectrode6 site6 electrode6 0 krespike_bench_electrode rseal={site_rseal} ce={site_ce}
vsite7 site7 0 dc 0
Xelectrode7 site7 electrode7 0 krespike_bench_electrode rseal={site_rseal} ce={site_ce}

* ARRAY AND ADC
Xarray electrode0 electrode1 electrode2 electrode3 electrode4 electrode5 electrode6 electrode7 reference
+ line sample frame clk rst_n gain_low_req settle_req ztest zpark ztest_en ztest_site2 ztest_site1 ztest_site0
+ vref iref vdd 0 krespike_array
Xadc line held sample clk adc_vdd 0 krespike_bench_adc

.control
op
write array_op.raw all
ac dec 50 10 20meg
write array_gain.raw v(held)
noise v(held) vsite0 dec 50 10 20meg
setplot previous
write array_noise.raw onoise_spectrum
.endc
.end
