// Sequencer behind one input and one output vector, for ngspice's d_cosim.
`timescale 1ns / 1ps

module krespike_sequencer_cosim (
    input  logic [2:0]  control,   // clk, rst_n, gain_low_req
    output logic [11:0] state      // sel[7:0], line_reset, sample, frame, gain_low
);

  krespike_sequencer sequencer (
      .clk         (control[2]),
      .rst_n       (control[1]),
      .gain_low_req(control[0]),
      .sel         (state[11:4]),
      .line_reset  (state[3]),
      .sample      (state[2]),
      .frame       (state[1]),
      .gain_low    (state[0])
  );

endmodule
