// Reset test of the slot sequencer: no output is X or Z from the first clock edge after rst_n falls.
`timescale 1ns / 1ps

module krespike_sequencer_reset_tb;

  localparam real PERIOD = 625.0;
  localparam real HALF = PERIOD / 2;
  localparam real SETTLE = 1.0;   // after an edge, where the zero-delay RTL has settled
  localparam int FRAME_PERIODS = 64;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       gain_low_req = 1'b0;
  logic       settle_req = 1'b0;
  logic       ztest_en = 1'b0;
  logic [2:0] ztest_site = 3'd0;
  logic [7:0] sel, zsel;
  logic       line_reset, sample, frame, gain_low, settle, settle_inn;

  krespike_sequencer dut (.*);

  always #(HALF) clk = ~clk;

  int  unknown_outputs = 0;
  int  unknown_before = 0;
  bit  armed = 1'b0;
  bit  checking = 1'b0;

  // Each bit is tested alone, because Icarus 13 gives $isunknown of a concatenation as 1 even when
  // every bit is known.
  function automatic int unknown(input logic value, input string name, input bit report, input string where);
    if (!$isunknown(value)) return 0;
    if (report) $display("UNKNOWN at %0.3f ns, %s: %s is %b", $realtime, where, name, value);
    return 1;
  endfunction

  function automatic int unknown_bits(input bit report, input string where);
    int found = 0;

    for (int index = 0; index < 8; index++)
      found += unknown(sel[index], $sformatf("sel[%0d]", index), report, where);
    found += unknown(line_reset, "line_reset", report, where);
    found += unknown(sample, "sample", report, where);
    found += unknown(frame, "frame", report, where);
    found += unknown(gain_low, "gain_low", report, where);
    found += unknown(settle, "settle", report, where);
    found += unknown(settle_inn, "settle_inn", report, where);
    for (int index = 0; index < 8; index++)
      found += unknown(zsel[index], $sformatf("zsel[%0d]", index), report, where);
    return found;
  endfunction

  // CHECKS
  always @(negedge rst_n) armed = 1'b1;

  always @(posedge clk or negedge clk) begin
    if (armed) checking = 1'b1;
    #(SETTLE);
    if (checking) unknown_outputs += unknown_bits(1'b1, "after the clock edge");
    #(HALF / 2 - SETTLE);
    if (checking) unknown_outputs += unknown_bits(1'b1, "between clock edges");
  end

  // STIMULUS
  initial begin
    // Registers start unknown with rst_n high
    #(3.4 * PERIOD);
    unknown_before = unknown_bits(1'b0, "");
    $display("# unknown output bits before reset: %0d", unknown_before);
    rst_n = 1'b0;

    #(2.3 * PERIOD) rst_n = 1'b1;
    #(10.2 * PERIOD) gain_low_req = 1'b1;
    {ztest_en, ztest_site} = {1'b1, 3'd4};
    #(20.3 * PERIOD) settle_req = 1'b1;
    #(1.0 * PERIOD) settle_req = 1'b0;
    #(2.5 * FRAME_PERIODS * PERIOD) rst_n = 1'b0;
    #(1.1 * PERIOD) rst_n = 1'b1;
    #(1.2 * FRAME_PERIODS * PERIOD);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
