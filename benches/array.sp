krespikeamp array of eight sites through the site multiplexer, 2 ms with the sequencer acting
.include circuits/krespike_input.sp
.include circuits/krespike_settle_drive.sp
.include circuits/krespike_ota_core.sp
.include circuits/krespike_ota.sp
.include circuits/krespike_servo.sp
.include circuits/krespike_bias.sp
.include circuits/krespike_midrail.sp
.include circuits/krespike_mux.sp
.include circuits/krespike_array.sp
.include benches/parts.sp
.include benches/sequencer_cosim.sp
.include benches/array_solver.sp

* XSPICE devices cut the truncation-error tolerance trtol from 7 to 1, which nearly doubled the steps of
* the run. No analog node here waits on a digital one except through the bridges' own edges, so the
* analog default is kept.
.options xtrtol=7
* The KLU solver takes the same steps as the default sparse one on this deck (10,851 against 10,855
* accepted points in the first 200 us at tt) in 73 % of the time. This deck has no .noise, which KLU
* breaks, so it stays out of array_solver.sp, which the noise deck shares. With KLU, dynamic gmin
* stepping at ss fails in steps of a third, which the sparse solver needed there (the point then fell
* back to a transient op), and converges in the default steps of a tenth, kept here. In steps of a
* tenth the point lies inside the post's bounds at all three corners (inp within 7 mV of vref, inn
* within 0.04 mV of inp, out within 11 mV of vref).
.options klu gminfactor=10

.model krespike_sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/krespike_sequencer.vvp"]

* Each site's own tone, 1 mV peak (0.1 V at out), at frequencies that a 1.8 ms record of 25 kS/s
* samples tells apart pairwise and whose second and third harmonics miss every other tone. Sites next
* to each other in the sequence are at least 300 Hz apart, so that what one leaves on the line is not
* read against a tone of nearly the same frequency.
.param tone_amplitude=1m
.param tone0_hz=1000 tone1_hz=1400 tone2_hz=1100 tone3_hz=1600 tone4_hz=1200 tone5_hz=1750 tone6_hz=1300 tone7_hz=1850

* SUPPLIES AND LOGIC INPUTS
* The run starts from the operating point under reset, and rst_n releases after two clock periods.
* The clock is digital, with rising edges at multiples of 625 ns.
vdd vdd 0 {vdd}
vadc adc_vdd 0 {vdd}
Aclock 0 clk krespike_bench_clock
.model krespike_bench_clock d_osc(cntl_array=[-1 1] freq_array=[1.6meg 1.6meg] duty_cycle=0.5 init_phase=180)
vrst rst_n 0 pwl(0 0 1.4u 0 1.402u {vdd})
vgain gain_low_req 0 {gain_low*vdd}
* No artefact and no impedance test. Reset holds every site's settle gates for eight frames after
* its release, and the record starts after that.
vsettle_req settle_req 0 0
vztest ztest 0 {vdd/2}
vzpark zpark 0 {vdd/2}
vztest_en ztest_en 0 0
vztest_site2 ztest_site2 0 0
vztest_site1 ztest_site1 0 0
vztest_site0 ztest_site0 0 0

* STEP ENDS AT THE SEQUENCER'S EDGES
* d_cosim runs Icarus at the end of each accepted step. When a step ran past a clock edge at which the
* sequencer's outputs move, d_cosim cut the step back to the edge, ngspice stepped again from before
* it, and Icarus, already past the edge, reported a time reversal (at ss). These sources put a step
* end on both edges of periods 1, 2 and 8 of every slot, the only ones at which an output moves.
vedge_period1 edge_period1 0 pulse(0 1 3.75u 1p 1p 312.5n 5u)
vedge_period2 edge_period2 0 pulse(0 1 4.375u 1p 1p 312.5n 5u)
vedge_period8 edge_period8 0 pulse(0 1 8.125u 1p 1p 312.5n 5u)
Redge_period1 edge_period1 0 1meg
Redge_period2 edge_period2 0 1meg
Redge_period8 edge_period8 0 1meg
Xiref iref vdd 0 krespike_bench_iref

* ELECTRODES
vbath bath 0 dc 0
Xreference bath reference 0 krespike_bench_electrode scale={reference_scale} rseal={reference_rseal} ce={reference_ce}
Bsite0 site0 0 V = {tone_amplitude}*sin(2*pi*{tone0_hz}*time)
Xelectrode0 site0 electrode0 0 krespike_bench_electrode rseal={site_rseal} ce={site_ce}
Bsite1 site1 0 V = {tone_amplitude}*sin(2*pi*{tone1_hz}*time)
Xelectrode1 site1 electrode1 0 krespike_bench_electrode rseal={site_rseal} ce={site_ce}
Bsite2 site2 0 V = {tone_amplitude}*sin(2*pi*{tone2_hz}*time)
Xelectrode2 site2 electrode2 0 krespike_bench_electrode rseal={site_rseal} ce={site_ce}
Bsite3 site3 0 V = {tone_amplitude}*sin(2*pi*{tone3_hz}*time)
Xelectrode3 site3 electrode3 0 krespike_bench_electrode rseal={site_rseal} ce={site_ce}
Bsite4 site4 0 V = {tone_amplitude}*sin(2*pi*{tone4_hz}*time)
Xelectrode4 site4 electrode4 0 krespike_bench_electrode rseal={site_rseal} ce={site_ce}
Bsite5 site5 0 V = {tone_amplitude}*sin(2*pi*{tone5_hz}*time)
Xelectrode5 site5 electrode5 0 krespike_bench_electrode rseal={site_rseal} ce={site_ce}
Bsite6 site6 0 V = {tone_amplitude}*sin(2*pi*{tone6_hz}*time)
Xelectrode6 site6 electrode6 0 krespike_bench_electrode rseal={site_rseal} ce={site_ce}
Bsite7 site7 0 V = {tone_amplitude}*sin(2*pi*{tone7_hz}*time)
Xelectrode7 site7 electrode7 0 krespike_bench_electrode rseal={site_rseal} ce={site_ce}

* ARRAY AND ADC
Xarray electrode0 electrode1 electrode2 electrode3 electrode4 electrode5 electrode6 electrode7 reference
+ line sample frame clk rst_n gain_low_req settle_req ztest zpark ztest_en ztest_site2 ztest_site1 ztest_site0
+ vref iref vdd 0 krespike_array
Xadc line held sample clk adc_vdd 0 krespike_bench_adc

.control
* RUN
* The transient is the deck's only analysis, because Icarus cannot run the sequencer twice. Its first
* point is the operating point that the post script bounds.
save v(vdd) v(held) v(sample) v(frame) v(line) v(vref) v(xarray.vline) i(vdd)
save v(xarray.xservo.gate) v(xarray.vc) v(xarray.xservo.xamp.tail)
save v(xarray.inp0) v(xarray.inn0) v(xarray.inp1) v(xarray.inn1) v(xarray.inp2) v(xarray.inn2) v(xarray.inp3) v(xarray.inn3) v(xarray.inp4) v(xarray.inn4) v(xarray.inp5) v(xarray.inn5) v(xarray.inp6) v(xarray.inn6) v(xarray.inp7) v(xarray.inn7)
save v(xarray.out0) v(xarray.out1) v(xarray.out2) v(xarray.out3) v(xarray.out4) v(xarray.out5) v(xarray.out6) v(xarray.out7)
save v(xarray.xmux.xgate0.on) v(xarray.xmux.xgate0.off) v(xarray.xmux.xgate1.on) v(xarray.xmux.xgate1.off) v(xarray.xmux.xgate2.on) v(xarray.xmux.xgate2.off) v(xarray.xmux.xgate3.on) v(xarray.xmux.xgate3.off) v(xarray.xmux.xgate4.on) v(xarray.xmux.xgate4.off) v(xarray.xmux.xgate5.on) v(xarray.xmux.xgate5.off) v(xarray.xmux.xgate6.on) v(xarray.xmux.xgate6.off) v(xarray.xmux.xgate7.on) v(xarray.xmux.xgate7.off) v(xarray.xmux.xreset.on) v(xarray.xmux.xreset.off)
tran 10n 2m 0 250n
write array.raw
.endc
.end
