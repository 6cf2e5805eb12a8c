module krespike_sequencer (clk,
    frame,
    gain_low,
    gain_low_req,
    line_reset,
    rst_n,
    sample,
    settle,
    settle_inn,
    settle_req,
    ztest_en,
    sel,
    zsel,
    ztest_site);
 input clk;
 output frame;
 output gain_low;
 input gain_low_req;
 output line_reset;
 input rst_n;
 output sample;
 output settle;
 output settle_inn;
 input settle_req;
 input ztest_en;
 output [7:0] sel;
 output [7:0] zsel;
 input [2:0] ztest_site;

 sg13g2_buf_1 zsel_7_buffer (.A(ztest_site[2]),
    .X(zsel[7]));
 sg13g2_buf_1 zsel_6_buffer (.A(ztest_site[1]),
    .X(zsel[6]));
 sg13g2_buf_1 zsel_0_buffer (.A(ztest_site[0]),
    .X(zsel[0]));
 sg13g2_buf_1 settle_buffer (.A(settle_req),
    .X(settle));
 sg13g2_buf_1 settle_inn_buffer (.A(ztest_en),
    .X(settle_inn));
 sg13g2_buf_1 gain_low_buffer (.A(gain_low_req),
    .X(gain_low));
 sg13g2_buf_1 line_reset_buffer (.A(rst_n),
    .X(line_reset));
 sg13g2_buf_1 sel_7_buffer (.A(clk),
    .X(sel[7]));
 sg13g2_tiehi tie_0 (.L_HI(frame));
 sg13g2_tiehi tie_1 (.L_HI(sample));
 sg13g2_tiehi tie_2 (.L_HI(sel[0]));
 sg13g2_tiehi tie_3 (.L_HI(sel[1]));
 sg13g2_tiehi tie_4 (.L_HI(sel[2]));
 sg13g2_tiehi tie_5 (.L_HI(sel[3]));
 sg13g2_tiehi tie_6 (.L_HI(sel[4]));
 sg13g2_tiehi tie_7 (.L_HI(sel[5]));
 sg13g2_tiehi tie_8 (.L_HI(sel[6]));
 sg13g2_tiehi tie_9 (.L_HI(zsel[1]));
 sg13g2_tiehi tie_10 (.L_HI(zsel[2]));
 sg13g2_tiehi tie_11 (.L_HI(zsel[3]));
 sg13g2_tiehi tie_12 (.L_HI(zsel[4]));
 sg13g2_tiehi tie_13 (.L_HI(zsel[5]));
endmodule
