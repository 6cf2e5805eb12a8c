* SEQUENCER THROUGH D_COSIM
* The RTL runs in Icarus. Its levels leave through ideal bridges, so every node that moves a transistor
* is driven by a kit standard cell after them, inside krespike_mux and krespike_array. The deck gives
* the model krespike_sequencer_rtl, whose path is its own. clk is a digital node here: no transistor
* sees it, and an analog clock put two breakpoints into every half period, each followed by about
* twelve steps of the whole array.
*
* d_cosim does not run Icarus at the operating point, so every output reads 0 there, which is the
* sequencer's reset state except for settle. settle is therefore also asserted from rst_n in XSPICE, as
* the RTL asserts it while rst_n is low, so that the operating point is the array's own under reset,
* with every site's inputs held by its settle gates.
.subckt krespike_sequencer clk rst_n gain_low_req settle_req ztest_en ztest_site2 ztest_site1 ztest_site0
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 line_reset sample frame gain_low settle settle_inn
+ zsel0 zsel1 zsel2 zsel3 zsel4 zsel5 zsel6 zsel7 vdd vss
Ainputs [rst_n gain_low_req settle_req ztest_en ztest_site2 ztest_site1 ztest_site0]
+ [rst_n_d gain_low_req_d settle_req_d ztest_en_d ztest_site2_d ztest_site1_d ztest_site0_d] krespike_logic_in
Asequencer [clk rst_n_d gain_low_req_d settle_req_d ztest_en_d ztest_site2_d ztest_site1_d ztest_site0_d]
+ [sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d line_reset_d sample_d frame_d gain_low_d settle_d
+ settle_inn_d zsel7_d zsel6_d zsel5_d zsel4_d zsel3_d zsel2_d zsel1_d zsel0_d] krespike_sequencer_rtl
Areset rst_n_d reset_d krespike_logic_not
Asettle_reset [settle_d reset_d] settle_held_d krespike_logic_or
Aoutputs [sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d line_reset_d sample_d frame_d gain_low_d
+ settle_held_d settle_inn_d zsel7_d zsel6_d zsel5_d zsel4_d zsel3_d zsel2_d zsel1_d zsel0_d]
+ [sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 line_reset sample frame gain_low settle settle_inn
+ zsel7 zsel6 zsel5 zsel4 zsel3 zsel2 zsel1 zsel0] krespike_logic_out
.ends krespike_sequencer

.model krespike_logic_not d_inverter
.model krespike_logic_or d_or
.model krespike_logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model krespike_logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
