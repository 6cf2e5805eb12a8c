* BENCH PARTS

* Electrode of a coated site, about 160 kOhm at 1 kHz. Resistors are noiseless so that .noise
* reports the channel alone. scale divides every resistance and multiplies every capacitance, so that
* scale=1000 is the probe's shared reference electrode (about 193 Ohm at 1 kHz).
.subckt krespike_bench_electrode source electrode bath scale=1 rseal=100k ce=1n
Rseal source seal {rseal/scale} noisy=0
Re seal layer {100meg/scale} noisy=0
Ce seal layer {ce*scale}
Rspread layer electrode {10k/scale} noisy=0
Cshunt electrode bath {2p*scale}
.ends krespike_bench_electrode

* Site multiplexer: a closed kit switch into the sampling capacitor
.subckt krespike_bench_mux out sample vdd vss
XMswitch out vdd sample vss sg13_lv_nmos w=2u l=0.13u ng=1
XMswitchp out vss sample vdd sg13_lv_pmos w=4u l=0.13u ng=1
Csample sample vss 2p
.ends krespike_bench_mux

* Reference current, 1 uA at 37 C, proportional to absolute temperature, sunk from iref. Below 0.9 V
* of supply it falls with the supply, as a real generator's does, so that source stepping of the
* operating point scales it with every other source.
.subckt krespike_bench_iref iref vdd vss scale=1
Bref iref vss I={scale*1u}*(temper+273.15)/310.15*min(max(v(vdd,vss)/0.9,0),1)
.ends krespike_bench_iref

* Everything around the channel: both electrodes, the reference current, the multiplexer load and the
* gain setting's driver. The site source drives the site electrode and the bath source the reference
* electrode, which is the probe's shared one unless a bench sets reference_scale. Shunt capacitors
* return to vss.
.subckt krespike_bench_surround site bath electrode reference out sample iref gain_drive gain_low vdd vss iscale=1
Xsite site electrode vss krespike_bench_electrode rseal={site_rseal} ce={site_ce}
Xbath bath reference vss krespike_bench_electrode scale={reference_scale} rseal={reference_rseal} ce={reference_ce}
Xiref iref vdd vss krespike_bench_iref scale={iscale}
Xmux out sample vdd vss krespike_bench_mux
Rgain gain_drive gain_low 10k       ; sequencer output and its line
Cgain gain_low vss 10f              ; line to the channel
.ends krespike_bench_surround

* The channel with its modes held by bench parameters: settle and the impedance check off unless a
* row sets them, ztest and zpark quiet at mid-rail.
.subckt krespike_bench_site site bath gain_drive out sample vref vdd vss iscale=1
Xsurround site bath electrode reference out sample iref gain_drive gain_low vdd vss krespike_bench_surround iscale={iscale}
Vsettle settle vss {settle*vdd}
Vsettle_inn settle_inn vss {settle_inn*vdd}
Vzsel zsel vss {zsel*vdd}
Vztest ztest vss {vdd/2}
Vzpark zpark vss {vdd/2}
Xchannel electrode reference out vref iref gain_low settle settle_inn ztest zpark zsel vdd vss krespike_channel
.ends krespike_bench_site

* The channel with its mode inputs driven by the bench
.subckt krespike_bench_modes site bath gain_drive settle settle_inn ztest zpark zsel out sample vref vdd vss
+ iscale=1
Xsurround site bath electrode reference out sample iref gain_drive gain_low vdd vss krespike_bench_surround iscale={iscale}
Xchannel electrode reference out vref iref gain_low settle settle_inn ztest zpark zsel vdd vss krespike_channel
.ends krespike_bench_modes

* Gain setting, 40 dB unless a row sets gain_low = 1
.param gain_low=0

* Settle gates and the impedance check's selector, open unless a row closes them
.param settle=0 settle_inn=0 zsel=0

* Sealing resistance and double layer of each electrode before its scale
.param site_rseal=100k site_ce=1n
.param reference_scale=1000 reference_rseal=100k reference_ce=1n

* Probe ADC: 2 pF through a kit switch. It tracks from the start of each slot, so the line reset clears
* it with the line, and holds from sample's falling edge to the next rising edge of the digital clock.
* The ADC's input bias holds the line at mid-rail while reset leaves every gate open, as it holds the
* capacitor in a hold, through 1 GOhm (16 uV of droop over a hold at 0.1 V).
.subckt krespike_bench_adc line held sample clk vdd vss
Asample [sample] [sample_d] krespike_bench_adc_in
Afalling sample_d sample_n krespike_bench_adc_not
Ahigh high krespike_bench_adc_high
Ahold high sample_n low clk hold_d hold_n_d krespike_bench_adc_flop
Alow low krespike_bench_adc_low
Aout [hold_d] [hold_level] krespike_bench_adc_out
Xtrack track hold_level vdd vss sg13g2_inv_1
Xhold hold track vdd vss sg13g2_inv_1
XMn line track held vss sg13_lv_nmos w=2u l=0.13u ng=1
XMp line hold held vdd sg13_lv_pmos w=2u l=0.13u ng=1
Chold held vss 2p
Ebias bias vss vdd vss 0.5
Rline line bias 1g noisy=0
Rheld held bias 1g noisy=0
.ends krespike_bench_adc

.model krespike_bench_adc_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model krespike_bench_adc_not d_inverter
.model krespike_bench_adc_high d_pullup
.model krespike_bench_adc_low d_pulldown
.model krespike_bench_adc_flop d_dff
.model krespike_bench_adc_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
