* ARRAY SURROUNDINGS
* Supplies, logic inputs, electrodes and the ADC of the array decks, with the array at xarray. Each
* deck sets site0_amplitude to site7_amplitude and tone0_hz to tone7_hz.

* XSPICE devices cut the truncation-error tolerance trtol from 7 to 1, which nearly doubled the steps of
* the run. No analog node here waits on a digital one except through the bridges' own edges, so the
* analog default is kept.
.options xtrtol=7
* The KLU solver takes the same steps as the default sparse one on the array deck (10,851 against
* 10,855 accepted points in the first 200 us at tt) in 73 % of the time. These decks have no .noise,
* which KLU breaks, so it stays out of array_solver.sp, which the noise deck shares. Under reset every
* site's inputs are held by its settle gates, and dynamic gmin stepping finds that point in the default
* steps of a tenth at every corner.
.options klu gminfactor=10

* SUPPLIES AND LOGIC INPUTS
* The run starts from the operating point under reset, and rst_n releases after two clock periods.
* The clock is digital, with rising edges at multiples of 625 ns.
vdd vdd 0 {vdd}
vadc adc_vdd 0 {vdd}
Aclock 0 clk krespike_bench_clock
.model krespike_bench_clock d_osc(cntl_array=[-1 1] freq_array=[1.6meg 1.6meg] duty_cycle=0.5 init_phase=180)
vrst rst_n 0 pwl(0 0 1.4u 0 1.402u {vdd})
vgain gain_low_req 0 {gain_low*vdd}
* No artefact and no impedance test. Reset holds every site's settle gates until eight frames after
* its release.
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
* Every tone starts from zero where reset's settle releases the sites, eight frames after the first
* frame start (3.125 us). A tone running through the hold would leave its input capacitor charged by
* the tone's value at the release, which out then carries as a level that decays with the inp pole.
.param settle_release=323.125u
vbath bath 0 dc 0
Xreference bath reference 0 krespike_bench_electrode scale={reference_scale} rseal={reference_rseal} ce={reference_ce}
Bsite0 site0 0 V = {site0_amplitude}*sin(2*pi*{tone0_hz}*(time - {settle_release}))*u(time - {settle_release})
Xelectrode0 site0 electrode0 0 krespike_bench_electrode rseal={site_rseal} ce={site_ce}
Bsite1 site1 0 V = {site1_amplitude}*sin(2*pi*{tone1_hz}*(time - {settle_release}))*u(time - {settle_release})
Xelectrode1 site1 electrode1 0 krespike_bench_electrode rseal={site_rseal} ce={site_ce}
Bsite2 site2 0 V = {site2_amplitude}*sin(2*pi*{tone2_hz}*(time - {settle_release}))*u(time - {settle_release})
Xelectrode2 site2 electrode2 0 krespike_bench_electrode rseal={site_rseal} ce={site_ce}
Bsite3 site3 0 V = {site3_amplitude}*sin(2*pi*{tone3_hz}*(time - {settle_release}))*u(time - {settle_release})
Xelectrode3 site3 electrode3 0 krespike_bench_electrode rseal={site_rseal} ce={site_ce}
Bsite4 site4 0 V = {site4_amplitude}*sin(2*pi*{tone4_hz}*(time - {settle_release}))*u(time - {settle_release})
Xelectrode4 site4 electrode4 0 krespike_bench_electrode rseal={site_rseal} ce={site_ce}
Bsite5 site5 0 V = {site5_amplitude}*sin(2*pi*{tone5_hz}*(time - {settle_release}))*u(time - {settle_release})
Xelectrode5 site5 electrode5 0 krespike_bench_electrode rseal={site_rseal} ce={site_ce}
Bsite6 site6 0 V = {site6_amplitude}*sin(2*pi*{tone6_hz}*(time - {settle_release}))*u(time - {settle_release})
Xelectrode6 site6 electrode6 0 krespike_bench_electrode rseal={site_rseal} ce={site_ce}
Bsite7 site7 0 V = {site7_amplitude}*sin(2*pi*{tone7_hz}*(time - {settle_release}))*u(time - {settle_release})
Xelectrode7 site7 electrode7 0 krespike_bench_electrode rseal={site_rseal} ce={site_ce}

* ARRAY AND ADC
Xarray electrode0 electrode1 electrode2 electrode3 electrode4 electrode5 electrode6 electrode7 reference
+ line sample frame clk rst_n gain_low_req settle_req ztest zpark ztest_en ztest_site2 ztest_site1 ztest_site0
+ vref iref vdd 0 krespike_array
Xadc line held sample clk adc_vdd 0 krespike_bench_adc
