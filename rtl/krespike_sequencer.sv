// Slot sequencer of the eight-site multiplexer.
`timescale 1ns / 1ps

module krespike_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       gain_low_req,
    input  logic       settle_req,
    input  logic       ztest_en,
    input  logic [2:0] ztest_site,
    output logic [7:0] sel,
    output logic       line_reset,
    output logic       sample,
    output logic       frame,
    output logic       gain_low,
    output logic       settle,
    output logic       settle_inn,
    output logic [7:0] zsel
);

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // PERIOD AND SITE COUNTERS
  // Reset parks the counters on the last period of site 7, so that the first edge after release
  // starts site 0's slot.
  logic [2:0] period, site;
  logic [2:0] period_next, site_next;

  assign period_next = period + 3'd1;
  assign site_next   = (period == 3'd7) ? site + 3'd1 : site;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      period <= 3'd7;
      site   <= 3'd7;
    end else begin
      period <= period_next;
      site   <= site_next;
    end

  // RISING-EDGE HALVES
  logic [7:0] sel_rise;
  logic       reset_rise, sample_rise;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      sel_rise    <= '0;
      reset_rise  <= 1'b0;
      sample_rise <= 1'b0;
      frame       <= 1'b0;
    end else begin
      for (int k = 0; k < 8; k++)
        sel_rise[k] <= (site_next == k[2:0]) && (period_next != 3'd0);
      reset_rise  <= (period_next == 3'd0);
      sample_rise <= (period_next == 3'd7);
      frame       <= (site_next == 3'd0);
    end

  // FALLING-EDGE HALVES
  // Each gate closes when its falling-edge copy rises and opens when its rising-edge copy falls, so
  // every handover on the line has half a period of gap.
  logic [7:0] sel_fall;
  logic       reset_fall, sample_fall;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      sel_fall    <= '0;
      reset_fall  <= 1'b0;
      sample_fall <= 1'b0;
    end else begin
      sel_fall    <= sel_rise;
      reset_fall  <= reset_rise;
      sample_fall <= sample_rise;
    end

  assign sel        = sel_rise & sel_fall;
  assign line_reset = reset_rise & reset_fall;
  assign sample     = sample_rise & ~sample_fall;

  logic frame_start;

  assign frame_start = (period_next == 3'd0) && (site_next == 3'd0);

  // GAIN SETTING
  // A change of setting holds the inn gates for FRAMES_HELD frames from the frame start at which it
  // takes effect, so that out is not left to the tap units.
  localparam logic [3:0] FRAMES_HELD = 4'd8;

  logic [1:0] gain_sync;
  logic [3:0] inn_frames;   // frames of settle_inn left after this one

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      gain_sync  <= 2'b00;
      gain_low   <= 1'b0;
      inn_frames <= 4'd0;
      settle_inn <= 1'b0;
    end else begin
      gain_sync <= {gain_sync[0], gain_low_req};
      if (frame_start) begin
        gain_low <= gain_sync[1];
        if (gain_sync[1] != gain_low) begin
          inn_frames <= FRAMES_HELD - 4'd1;
          settle_inn <= 1'b1;
        end else if (inn_frames != 4'd0) begin
          inn_frames <= inn_frames - 4'd1;
        end else begin
          settle_inn <= 1'b0;
        end
      end
    end

  // SETTLE
  // Reset holds both gates at once and for FRAMES_HELD whole frames from the first frame start. A
  // request seen at any clock edge of a frame holds both gates for the whole of the next frame, so a
  // pulse shorter than a frame is stretched rather than lost. settle and settle_inn are registers of
  // their own, not decodes of the counters, so that they never glitch when a counter rolls over.
  logic [1:0] settle_sync;
  logic       settle_seen;
  logic [3:0] hold_frames;  // frames of the reset hold left

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      settle_sync <= 2'b00;
      settle_seen <= 1'b0;
      hold_frames <= FRAMES_HELD;
      settle      <= 1'b1;
    end else begin
      settle_sync <= {settle_sync[0], settle_req};
      if (frame_start) begin
        settle      <= (hold_frames != 4'd0) | settle_seen | settle_sync[1];
        settle_seen <= 1'b0;
        if (hold_frames != 4'd0) hold_frames <= hold_frames - 4'd1;
      end else begin
        settle_seen <= settle_seen | settle_sync[1];
      end
    end

  // IMPEDANCE TEST SELECTION
  // zsel follows {ztest_en, ztest_site} only at a frame start, and only once the synchronised code has
  // read the same at two successive frame starts, so that bits changing apart never pick a wrong site.
  logic [3:0] ztest_meta, ztest_sync, ztest_last;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      ztest_meta <= 4'd0;
      ztest_sync <= 4'd0;
      ztest_last <= 4'd0;
      zsel       <= 8'd0;
    end else begin
      ztest_meta <= {ztest_en, ztest_site};
      ztest_sync <= ztest_meta;
      if (frame_start) begin
        ztest_last <= ztest_sync;
        if (ztest_sync == ztest_last)
          zsel <= ztest_sync[3] ? (8'd1 << ztest_sync[2:0]) : 8'd0;
      end
    end

endmodule
