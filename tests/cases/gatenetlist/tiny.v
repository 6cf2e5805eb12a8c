module tiny (clk,
    q,
    rst_n,
    d);
 input clk;
 output [1:0] q;
 input rst_n;
 input d;

 wire \stage[0] ;
 wire clk_n;
 wire one;
 wire unused;

 /* the second stage is clocked on the falling edge */
 sg13g2_inv_1 clock_inverter (.Y(clk_n),
    .A(clk));
 sg13g2_dfrbp_1 \stage[0]$_DFF_PN0_  (.CLK(clk),
    .D(d),
    .RESET_B(rst_n),
    .Q(\stage[0] ),
    .Q_N());
 sg13g2_dfrbpq_1 \stage[1]$_DFF_NN0_  (.CLK(clk_n),
    .D(\stage[0] ),
    .RESET_B(one),
    .Q(q[1]));
 sg13g2_tiehi tie (.L_HI(one));
 sg13g2_buf_1 spare_load (.A(clk_n));
 sg13g2_nand2_1 ground_input (.Y(unused),
    .A(1'b0),
    .B(d));
 sg13g2_antennanp diode (.A(d));
 sg13g2_fill_2 filler_1 ();
 sg13g2_decap_4 decap_1 ();
 assign q[0] = \stage[0] ;
endmodule
