* SEQUENCER THROUGH D_COSIM
* The RTL runs in Icarus. Its levels leave through ideal bridges, so every node that moves a transistor
* is driven by a kit standard cell after them, inside krespike_mux and krespike_array. The deck gives
* the model krespike_sequencer_rtl, whose path is its own. clk is a digital node here: no transistor
* sees it, and an analog clock put two breakpoints into every half period, each followed by about
* twelve steps of the whole array.
.subckt krespike_sequencer clk rst_n gain_low_req sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 line_reset
+ sample frame gain_low vdd vss
Ainputs [rst_n gain_low_req] [rst_n_d gain_low_req_d] krespike_logic_in
Asequencer [clk rst_n_d gain_low_req_d] [sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d
+ line_reset_d sample_d frame_d gain_low_d] krespike_sequencer_rtl
Aoutputs [sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d line_reset_d sample_d frame_d gain_low_d]
+ [sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 line_reset sample frame gain_low] krespike_logic_out
.ends krespike_sequencer

.model krespike_logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model krespike_logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
