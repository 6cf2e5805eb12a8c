// Self-checking testbench of the slot sequencer against a behavioural model of the sequence.
`timescale 1ns / 1ps

module krespike_sequencer_tb;

  localparam real PERIOD = 625.0;
  localparam real HALF = PERIOD / 2;
  localparam real SETTLE = 1.0;       // after an edge, where the zero-delay RTL has settled
  localparam real TOLERANCE = 0.001;
  localparam int SLOT_HALVES = 16;
  localparam int FRAME_HALVES = 8 * SLOT_HALVES;
  localparam int FIRST_SLOT_RISE = 3; // two synchroniser flip-flops, then the first counting edge

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       gain_low_req = 1'b0;
  logic [7:0] sel;
  logic       line_reset, sample, frame, gain_low;

  krespike_sequencer dut (.*);

  always #(HALF) clk = ~clk;

  int failures = 0;
  bit checking = 1'b0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0.3f ns: %s", $realtime, what);
  endtask

  // REFERENCE MODEL
  // The sequence is counted in half periods from the rising edge that starts the first slot after
  // release. Before that edge, and while rst_n is low, every output is 0.
  int         rises = -1;            // rising edges since rst_n rose, -1 while it is low
  int         halves = -1;           // half periods since the first slot started
  logic [1:0] requests = 2'b00;      // gain_low_req at the last two counting rising edges, bit 0 the newest
  logic       gain_expected = 1'b0;
  realtime    rise_time = -1.0, fall_time = -1.0, frame_start_time = -1.0;

  always @(negedge rst_n) begin
    checking      = 1'b1;
    rises         = -1;
    halves        = -1;
    requests      = 2'b00;
    gain_expected = 1'b0;
  end

  always @(posedge rst_n) rises = 0;

  always @(posedge clk) begin
    rise_time = $realtime;
    if (rises >= 0) rises++;
    if (halves >= 0) halves++;
    else if (rises == FIRST_SLOT_RISE) halves = 0;

    if (halves >= 0 && halves % FRAME_HALVES == 0) begin
      gain_expected    = requests[1];
      frame_start_time = $realtime;
    end
    if (halves >= 0) requests = {requests[0], gain_low_req};
  end

  always @(negedge clk) begin
    fall_time = $realtime;
    if (halves >= 0) halves++;
  end

  function automatic logic [11:0] expected();
    int   period, site;
    bit   second_half;
    logic [7:0] gates = '0;
    logic line_expected, sample_expected, frame_expected;

    if (halves < 0) return {8'b0, 1'b0, 1'b0, 1'b0, gain_expected};
    period      = (halves / 2) % 8 + 1;
    second_half = halves % 2;
    site        = (halves / SLOT_HALVES) % 8;

    line_expected   = (period == 1) && second_half;
    sample_expected = (period == 8) && !second_half;
    frame_expected  = (site == 0);
    if (period > 2 || (period == 2 && second_half)) gates[site] = 1'b1;
    return {gates, line_expected, sample_expected, frame_expected, gain_expected};
  endfunction

  // COMPARISON
  task automatic compare(input string where);
    logic [11:0] want;

    if (!checking) return;
    want = expected();
    if (sel !== want[11:4])
      fail($sformatf("%s, sel is %b, expected %b", where, sel, want[11:4]));
    if (line_reset !== want[3])
      fail($sformatf("%s, line_reset is %b, expected %b", where, line_reset, want[3]));
    if (sample !== want[2])
      fail($sformatf("%s, sample is %b, expected %b", where, sample, want[2]));
    if (frame !== want[1])
      fail($sformatf("%s, frame is %b, expected %b", where, frame, want[1]));
    if (gain_low !== want[0])
      fail($sformatf("%s, gain_low is %b, expected %b", where, gain_low, want[0]));
  endtask

  always @(posedge clk or negedge clk) begin
    #(SETTLE) compare("after the clock edge");
    #(HALF / 2 - SETTLE) compare("between clock edges");
  end

  always @(negedge rst_n) #(SETTLE) compare("after rst_n fell");

  // GATE EDGES AND BREAK-BEFORE-MAKE
  // A gate opens at a rising edge, or at once when rst_n falls. A gate closes at a falling edge, half
  // a period or more after any gate last opened, and never while another is closed.
  logic [8:0] gates_before = '0;
  realtime    opened_time = -1.0e9;

  always @(sel or line_reset) begin
    logic [8:0] gates;

    gates = {line_reset, sel};
    if (checking) begin
      for (int bit_index = 0; bit_index < 9; bit_index++) begin
        string name;

        if (bit_index == 8) name = "line_reset";
        else name = $sformatf("sel[%0d]", bit_index);
        if (gates[bit_index] === 1'b1 && gates_before[bit_index] !== 1'b1) begin
          if (!(clk === 1'b0 && $realtime - fall_time < TOLERANCE))
            fail($sformatf("%s closed away from a falling clock edge", name));
          if ($realtime - opened_time < HALF - TOLERANCE)
            fail($sformatf("%s closed %0.3f ns after a gate opened", name, $realtime - opened_time));
        end
        if (gates[bit_index] === 1'b0 && gates_before[bit_index] === 1'b1) begin
          opened_time = $realtime;
          if (rst_n && !(clk === 1'b1 && $realtime - rise_time < TOLERANCE))
            fail($sformatf("%s opened away from a rising clock edge", name));
        end
      end
      if ($countones(gates) > 1)
        fail($sformatf("gates closed together, sel %b, line_reset %b", sel, line_reset));
    end
    gates_before = gates;
  end

  // GAIN SETTING CHANGES
  always @(gain_low)
    if (checking && rst_n && $realtime - frame_start_time > TOLERANCE)
      fail($sformatf("gain_low moved to %b away from a frame start", gain_low));

  // STIMULUS
  // Waits for the rising edge that starts a period of a site's slot, then a part of a period more.
  task automatic at(input int frame_index, input int site, input int period, input real part);
    wait (halves == frame_index * FRAME_HALVES + site * SLOT_HALVES + (period - 1) * 2);
    #(part * PERIOD);
  endtask

  initial begin
    // Reset from unknown registers, released between edges
    #(1.7 * PERIOD) rst_n = 1'b0;
    #(2.1 * PERIOD) rst_n = 1'b1;

    // Gain change inside a slot, taken at the next frame start
    at(1, 3, 5, 0.3);
    gain_low_req = 1'b1;

    // A request that toggles and returns inside a slot changes nothing
    at(2, 2, 3, 0.2);
    gain_low_req = 1'b0;
    #(2.0 * PERIOD) gain_low_req = 1'b1;

    // Low only at the second rising edge before frame 3 starts, so frame 3 alone runs at 40 dB
    at(2, 7, 6, 0.6);
    gain_low_req = 1'b0;
    #(1.0 * PERIOD) gain_low_req = 1'b1;

    // Reset inside a slot while sel[5] is closed, with the request held high
    at(4, 5, 4, 0.15);
    rst_n = 1'b0;
    #(2.7 * PERIOD) rst_n = 1'b1;

    // Two whole frames after release: the first at 40 dB, the second at 34 dB
    at(2, 1, 1, 0.4);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
