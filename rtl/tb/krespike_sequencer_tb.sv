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
  localparam int FRAMES_HELD = 8;
  localparam int FRAMES = 64;         // frames after one release that the model can hold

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

  int failures = 0;
  bit checking = 1'b0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0.3f ns: %s", $realtime, what);
  endtask

  // REFERENCE MODEL
  // The sequence is counted in half periods from the rising edge that starts the first slot after
  // release. Before that edge, and while rst_n is low, every output is 0 but settle, which is 1.
  // settle_req and {ztest_en, ztest_site} are synchronised as gain_low_req is. Frames are numbered from
  // 0 at the first frame start after release.
  int         rises = -1;            // rising edges since rst_n rose, -1 while it is low
  int         halves = -1;           // half periods since the first slot started
  logic [1:0] requests = 2'b00;      // gain_low_req at the last two counting rising edges, bit 0 the newest
  logic [1:0] settle_requests = 2'b00;
  logic [7:0] codes = 8'd0;          // {ztest_en, ztest_site} the same way, bits 3 to 0 the newest
  logic [3:0] code_before = 4'd0;    // code read at the previous frame start
  logic       gain_expected = 1'b0;
  logic [7:0] zsel_expected = '0;
  bit         requested [FRAMES];    // synchronised settle_req high at some time in the frame
  int         gain_change_frame = -FRAMES;
  realtime    rise_time = -1.0, fall_time = -1.0, frame_start_time = -1.0;

  always @(negedge rst_n) begin
    checking          = 1'b1;
    rises             = -1;
    halves            = -1;
    requests          = 2'b00;
    settle_requests   = 2'b00;
    codes             = 8'd0;
    code_before       = 4'd0;
    gain_expected     = 1'b0;
    zsel_expected     = '0;
    foreach (requested[index]) requested[index] = 1'b0;
    gain_change_frame = -FRAMES;
  end

  always @(posedge rst_n) rises = 0;

  always @(posedge clk) begin
    rise_time = $realtime;
    if (rises >= 0) rises++;
    if (halves >= 0) halves++;
    else if (rises == FIRST_SLOT_RISE) halves = 0;

    if (halves >= 0 && halves % FRAME_HALVES == 0) begin
      if (requests[1] != gain_expected) gain_change_frame = halves / FRAME_HALVES;
      gain_expected = requests[1];
      if (codes[7:4] == code_before) zsel_expected = codes[7] ? 8'b1 << codes[6:4] : 8'b0;
      code_before      = codes[7:4];
      frame_start_time = $realtime;
    end
    if (halves >= 0) begin
      requests        = {requests[0], gain_low_req};
      settle_requests = {settle_requests[0], settle_req};
      codes           = {codes[3:0], ztest_en, ztest_site};
      if (halves / FRAME_HALVES >= FRAMES) $fatal(1, "the model holds only %0d frames after a release", FRAMES);
      if (settle_requests[1]) requested[halves / FRAME_HALVES] = 1'b1;
    end
  end

  always @(negedge clk) begin
    fall_time = $realtime;
    if (halves >= 0) halves++;
  end

  function automatic logic [21:0] expected();
    int   period, site, frame_index;
    bit   second_half;
    logic [7:0] gates = '0;
    logic line_expected, sample_expected, frame_expected, settle_expected, inn_expected;

    if (halves < 0) return {8'b0, 1'b0, 1'b0, 1'b0, gain_expected, 1'b1, 1'b0, 8'b0};
    period      = (halves / 2) % 8 + 1;
    second_half = halves % 2;
    site        = (halves / SLOT_HALVES) % 8;
    frame_index = halves / FRAME_HALVES;

    line_expected   = (period == 1) && second_half;
    sample_expected = (period == 8) && !second_half;
    frame_expected  = (site == 0);
    if (period > 2 || (period == 2 && second_half)) gates[site] = 1'b1;
    settle_expected = (frame_index < FRAMES_HELD) || (frame_index > 0 && requested[frame_index - 1]);
    inn_expected    = (frame_index - gain_change_frame < FRAMES_HELD);
    return {gates, line_expected, sample_expected, frame_expected, gain_expected, settle_expected, inn_expected,
            zsel_expected};
  endfunction

  // COMPARISON
  task automatic compare(input string where);
    logic [21:0] want;

    if (!checking) return;
    want = expected();
    if (sel !== want[21:14])
      fail($sformatf("%s, sel is %b, expected %b", where, sel, want[21:14]));
    if (line_reset !== want[13])
      fail($sformatf("%s, line_reset is %b, expected %b", where, line_reset, want[13]));
    if (sample !== want[12])
      fail($sformatf("%s, sample is %b, expected %b", where, sample, want[12]));
    if (frame !== want[11])
      fail($sformatf("%s, frame is %b, expected %b", where, frame, want[11]));
    if (gain_low !== want[10])
      fail($sformatf("%s, gain_low is %b, expected %b", where, gain_low, want[10]));
    if (settle !== want[9])
      fail($sformatf("%s, settle is %b, expected %b", where, settle, want[9]));
    if (settle_inn !== want[8])
      fail($sformatf("%s, settle_inn is %b, expected %b", where, settle_inn, want[8]));
    if (zsel !== want[7:0])
      fail($sformatf("%s, zsel is %b, expected %b", where, zsel, want[7:0]));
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

  // FRAME-RATE OUTPUTS
  // These move only at a frame start, or at once when rst_n falls.
  always @(gain_low)
    if (checking && rst_n && $realtime - frame_start_time > TOLERANCE)
      fail($sformatf("gain_low moved to %b away from a frame start", gain_low));

  always @(settle)
    if (checking && rst_n && $realtime - frame_start_time > TOLERANCE)
      fail($sformatf("settle moved to %b away from a frame start", settle));

  always @(settle_inn)
    if (checking && rst_n && $realtime - frame_start_time > TOLERANCE)
      fail($sformatf("settle_inn moved to %b away from a frame start", settle_inn));

  always @(zsel) begin
    if (checking && rst_n && $realtime - frame_start_time > TOLERANCE)
      fail($sformatf("zsel moved to %b away from a frame start", zsel));
    if (checking && $countones(zsel) > 1)
      fail($sformatf("zsel %b selects more than one site", zsel));
  end

  // STIMULUS
  // Waits for the rising edge that starts a period of a site's slot, then a part of a period more.
  task automatic at(input int frame_index, input int site, input int period, input real part);
    int target;

    target = frame_index * FRAME_HALVES + site * SLOT_HALVES + (period - 1) * 2;
    if (halves > target) $fatal(1, "stimulus out of order: frame %0d, site %0d, period %0d has passed",
                                frame_index, site, period);
    wait (halves == target);
    #(part * PERIOD);
  endtask

  task automatic pulse_settle_req();
    settle_req = 1'b1;
    #(PERIOD) settle_req = 1'b0;
  endtask

  initial begin
    // Reset from unknown registers, released between edges. settle holds frames 0 to 7.
    #(1.7 * PERIOD) rst_n = 1'b0;
    #(2.1 * PERIOD) rst_n = 1'b1;

    // Gain change inside a slot, taken at the next frame start
    at(1, 3, 5, 0.3);
    gain_low_req = 1'b1;

    // A request that toggles and returns inside a slot changes nothing
    at(2, 2, 3, 0.2);
    gain_low_req = 1'b0;
    #(2.0 * PERIOD) gain_low_req = 1'b1;

    // Low only at the second rising edge before frame 3 starts, so frame 3 alone runs at 40 dB and
    // settle_inn restarts twice
    at(2, 7, 6, 0.6);
    gain_low_req = 1'b0;
    #(1.0 * PERIOD) gain_low_req = 1'b1;

    // Site 2 chosen just after the last sample that the start of frame 4 reads, so it is read at the
    // starts of frames 5 and 6
    at(3, 7, 7, 0.6);
    {ztest_en, ztest_site} = {1'b1, 3'd2};

    // One-period settle request inside a slot
    at(9, 4, 2, 0.3);
    pulse_settle_req();

    // Site 2 to site 5 with bit 0 a frame ahead of bits 1 and 2, so that code 3 is read at the start of
    // frame 10 alone and must never reach zsel
    at(9, 6, 3, 0.5);
    ztest_site = 3'd3;
    at(10, 2, 5, 0.5);
    ztest_site = 3'd5;

    // One-period settle requests sampled at the last edge that still counts for its own frame (frame
    // 11, settle in frame 12) and at the edge after it (frame 12, settle in frame 14)
    at(11, 7, 6, 0.6);
    pulse_settle_req();
    at(12, 7, 7, 0.6);
    pulse_settle_req();

    // Enable off, read at the starts of frames 14 and 15
    at(13, 3, 3, 0.5);
    ztest_en = 1'b0;

    // settle_req held over four frames, meanwhile a new site while off and then site 6 chosen
    at(15, 2, 2, 0.5);
    settle_req = 1'b1;
    at(16, 1, 1, 0.5);
    ztest_site = 3'd0;
    at(18, 0, 4, 0.5);
    {ztest_en, ztest_site} = {1'b1, 3'd6};
    at(18, 5, 5, 0.5);
    settle_req = 1'b0;

    // Reset inside a slot while sel[5] is closed, with every request high
    at(21, 1, 1, 0.5);
    settle_req = 1'b1;
    at(21, 5, 4, 0.15);
    rst_n = 1'b0;
    #(2.7 * PERIOD) rst_n = 1'b1;

    // After release, settle_req held past the reset hold, gain_low rising at frame 1 and site 6 chosen
    // at frame 2
    at(9, 2, 2, 0.5);
    settle_req = 1'b0;

    at(12, 1, 1, 0.4);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
