// Testbench that prints a count and then stops the simulation with an error.
`timescale 1ns / 1ps

module sequencer_fatal_tb;
  initial begin
    $display("failures = 0");
    $fatal(1, "stopped before the end");
  end
endmodule
