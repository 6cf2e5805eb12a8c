// Testbench with a missing semicolon, which iverilog must refuse.
`timescale 1ns / 1ps

module sequencer_syntax_error_tb;
  initial begin
    $display("failures = 0")
    $finish;
  end
endmodule
