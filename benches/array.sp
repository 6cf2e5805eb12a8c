krespikeamp array of eight sites through the site multiplexer, 2 ms with the sequencer acting
.include circuits/krespike_input.sp
.include circuits/krespike_ota_core.sp
.include circuits/krespike_ota.sp
.include circuits/krespike_servo.sp
.include circuits/krespike_bias.sp
.include circuits/krespike_midrail.sp
.include circuits/krespike_mux.sp
.include circuits/krespike_array.sp
.include benches/parts.sp
.include benches/sequencer_cosim.sp
.include benches/array_opcheck.sp

.model krespike_sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/krespike_sequencer.vvp"]

* Each site's own tone, 1 mV peak (0.1 V at out), at frequencies that a 1.8 ms record of 25 kS/s
* samples tells apart pairwise and whose second and third harmonics miss every other tone.
.param tone_amplitude=1m
.param tone0_hz=1000 tone1_hz=1100 tone2_hz=1200 tone3_hz=1300 tone4_hz=1400 tone5_hz=1600 tone6_hz=1750 tone7_hz=1850

* SUPPLIES AND LOGIC INPUTS
* The run starts from the operating point under reset, and rst_n releases after two clock periods.
* The clock starts high, so that the ADC model's flip-flop is held reset in the operating point, where
* Newton met its two stable states and failed.
vdd vdd 0 {vdd}
vadc adc_vdd 0 {vdd}
vclk clk 0 pulse({vdd} 0 312.5n 2n 2n 310.5n 625n)
vrst rst_n 0 pwl(0 0 1.4u 0 1.402u {vdd})
vgain gain_low_req 0 {gain_low*vdd}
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
+ line sample frame clk rst_n gain_low_req vref iref vdd 0 krespike_array
Xadc line held sample clk adc_vdd 0 krespike_bench_adc

.control
* RUN
save v(held) v(sample) v(frame) v(line) v(vref) v(xarray.vline) i(vdd)
save v(xarray.out0) v(xarray.out1) v(xarray.out2) v(xarray.out3) v(xarray.out4) v(xarray.out5) v(xarray.out6) v(xarray.out7)
save v(xarray.xmux.xgate0.on) v(xarray.xmux.xgate0.off) v(xarray.xmux.xgate1.on) v(xarray.xmux.xgate1.off) v(xarray.xmux.xgate2.on) v(xarray.xmux.xgate2.off) v(xarray.xmux.xgate3.on) v(xarray.xmux.xgate3.off) v(xarray.xmux.xgate4.on) v(xarray.xmux.xgate4.off) v(xarray.xmux.xgate5.on) v(xarray.xmux.xgate5.off) v(xarray.xmux.xgate6.on) v(xarray.xmux.xgate6.off) v(xarray.xmux.xgate7.on) v(xarray.xmux.xgate7.off) v(xarray.xmux.xreset.on) v(xarray.xmux.xreset.off)
tran 10n 2m 0 100n
write array.raw
.endc
.end
