// Keastep wake sequencer

`timescale 1ns / 1ps

module keastep_seq #(
    parameter int BIAS_CYCLES = 8
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic bias_en,
    output logic phi1,
    output logic phi1e,
    output logic phi2,
    output logic ready
);

  // Slots of the 100 ns sample
  localparam int LAST_SLOT = 9;
  localparam int TRACK_END = 3;
  localparam int HOLD_START = 4;
  localparam int STROBE_SLOT = 8;
  localparam int COUNT_WIDTH = BIAS_CYCLES > 1 ? $clog2(BIAS_CYCLES) : 1;

  // Reject a wake shorter than one clock
  if (BIAS_CYCLES < 1) begin : bias_cycles_check
    $error("BIAS_CYCLES must be at least 1");
  end

  logic                   enable_meta;
  logic                   waking;
  logic                   closing;
  logic                   track;
  logic                   track_late;
  logic                   hold;
  logic                   strobe;
  logic [            3:0] slot;
  logic [COUNT_WIDTH-1:0] wake_count;

  logic                   burst_next;
  logic                   sampling_next;
  logic                   waking_next;
  logic                   closing_next;
  logic [            3:0] slot_next;
  logic [COUNT_WIDTH-1:0] wake_count_next;

  // Synchronise en
  // The state flops are the second stage. Only they sample enable_meta, which
  // keeps the latency from en to bias_en at 10 to 20 ns.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) enable_meta <= 1'b0;
    else enable_meta <= en;
  end

  // Choose the next state
  always_comb begin
    burst_next      = bias_en;
    waking_next     = waking;
    closing_next    = 1'b0;
    slot_next       = slot;
    wake_count_next = wake_count;

    if (!bias_en) begin
      if (enable_meta) begin
        burst_next      = 1'b1;
        waking_next     = 1'b1;
        wake_count_next = COUNT_WIDTH'(BIAS_CYCLES - 1);
      end
    end else if (waking) begin
      if (wake_count == '0) begin
        waking_next = 1'b0;
        slot_next   = 4'(TRACK_END);
      end else begin
        wake_count_next = wake_count - 1'b1;
      end
    end else if (closing) begin
      burst_next = 1'b0;
    end else if (slot == 4'(LAST_SLOT)) begin
      slot_next    = '0;
      closing_next = !enable_meta;
    end else begin
      slot_next = slot + 1'b1;
    end
  end

  // Keep the bias one clock past the last hold
  // The last sample is captured 10 ns before its phi2 opens, and bias_en
  // falls a clock after that, so neither the sleep clamps nor the bias
  // shutdown can move out while it is captured.
  assign sampling_next = burst_next && !closing_next;

  // Register state and rising-edge phases
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bias_en    <= 1'b0;
      waking     <= 1'b0;
      closing    <= 1'b0;
      slot       <= '0;
      wake_count <= '0;
      track      <= 1'b0;
      hold       <= 1'b0;
      strobe     <= 1'b0;
    end else begin
      bias_en    <= burst_next;
      waking     <= waking_next;
      closing    <= closing_next;
      slot       <= slot_next;
      wake_count <= wake_count_next;
      track      <= sampling_next && (waking_next || slot_next < 4'(TRACK_END));
      hold       <= sampling_next && !waking_next && slot_next >= 4'(HOLD_START);
      strobe     <= sampling_next && !waking_next && slot_next == 4'(STROBE_SLOT);
    end
  end

  // Delay the track window by half a clock
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) track_late <= 1'b0;
    else track_late <= track;
  end

  // Combine the two edges
  // Each gate input changes on a different clock edge or both move the same
  // way, so phi1 and phi1e cannot glitch.
  assign phi1  = track_late || waking;
  assign phi1e = track && (track_late || waking);
  assign phi2  = hold;
  assign ready = strobe;

endmodule
