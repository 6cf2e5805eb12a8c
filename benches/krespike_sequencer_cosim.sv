// Sequencer behind one input and one output vector, for ngspice's d_cosim.
`timescale 1ns / 1ps

module krespike_sequencer_cosim (
    input  logic [7:0]  control,   // clk, rst_n, gain_low_req, settle_req, ztest_en, ztest_site[2:0]
    output logic [21:0] state      // sel[7:0], line_reset, sample, frame, gain_low, settle, settle_inn, zsel[7:0]
);

  krespike_sequencer sequencer (
      .clk         (control[7]),
      .rst_n       (control[6]),
      .gain_low_req(control[5]),
      .settle_req  (control[4]),
      .ztest_en    (control[3]),
      .ztest_site  (control[2:0]),
      .sel         (state[21:14]),
      .line_reset  (state[13]),
      .sample      (state[12]),
      .frame       (state[11]),
      .gain_low    (state[10]),
      .settle      (state[9]),
      .settle_inn  (state[8]),
      .zsel        (state[7:0])
  );

endmodule
