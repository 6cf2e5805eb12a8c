// Sequencer behind one input and one output vector, for ngspice's d_cosim.
`timescale 1ns / 1ps

module krespike_sequencer_cosim (
    input  logic [2:0]  control,   // clk, rst_n, gain_low_req
    output logic [11:0] state      // sel[7:0], line_reset, sample, frame, gain_low
);

  logic [11:0] levels;

  krespike_sequencer sequencer (
      .clk         (control[2]),
      .rst_n       (control[1]),
      .gain_low_req(control[0]),
      .sel         (levels[11:4]),
      .line_reset  (levels[3]),
      .sample      (levels[2]),
      .frame       (levels[1]),
      .gain_low    (levels[0])
  );

  // Outputs leave 1 ns after the clock edge. With none, they switched the transistors in the very step
  // that ended on the edge, ngspice rejected that step at ss after Icarus had taken the edge, and the
  // shim reported a time reversal.
  always @(levels) state <= #1 levels;

endmodule
