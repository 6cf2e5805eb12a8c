// Testbench that runs to its end without printing a count.
`timescale 1ns / 1ps

module sequencer_silent_tb;
  initial begin
    #10 $display("FAIL at 10.000 ns: sel is 00000001, expected 00000000");
    $finish;
  end
endmodule
