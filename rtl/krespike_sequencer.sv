// Slot sequencer of the eight-site multiplexer.
`timescale 1ns / 1ps

module krespike_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       gain_low_req,
    output logic [7:0] sel,
    output logic       line_reset,
    output logic       sample,
    output logic       frame,
    output logic       gain_low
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

  // GAIN SETTING
  logic [1:0] gain_sync;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      gain_sync <= 2'b00;
      gain_low  <= 1'b0;
    end else begin
      gain_sync <= {gain_sync[0], gain_low_req};
      if (period_next == 3'd0 && site_next == 3'd0)
        gain_low <= gain_sync[1];
    end

endmodule
