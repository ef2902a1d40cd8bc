// Keastep wake sequencer

`timescale 1ns / 1ps

module keastep_seq #(
    parameter int BIAS_CYCLES = 8
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic gain2,
    output logic bias_en,
    output logic phi1,
    output logic phi1e,
    output logic phi2,
    output logic phi1b,
    output logic phi2b,
    output logic phij,
    output logic ready
);

  // Slots of the 100 ns sample
  localparam int LAST_SLOT = 9;
  localparam int TRACK_END = 3;
  localparam int HOLD_START = 4;
  localparam int STROBE_SLOT = 8;
  localparam int COUNT_WIDTH = BIAS_CYCLES > 1 ? $clog2(BIAS_CYCLES) : 1;

  // Bits of the mode vector
  localparam int MODE_BITS = 1;
  localparam int GAIN2 = 0;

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

  logic [  MODE_BITS-1:0] mode_request;
  logic [  MODE_BITS-1:0] mode_meta;
  logic [  MODE_BITS-1:0] mode_sync;
  logic [  MODE_BITS-1:0] mode;
  logic                   waking_gain1;
  logic                   track_late_gain1;
  logic                   track_gain2;
  logic                   track_gain2_late;
  logic                   hold_cut;
  logic                   reset_early;
  logic                   plates_held;
  logic                   plates_cut;
  logic                   hold_gain2;
  logic                   join_closed;

  logic                   burst_next;
  logic                   sampling_next;
  logic                   waking_next;
  logic                   closing_next;
  logic [            3:0] slot_next;
  logic [COUNT_WIDTH-1:0] wake_count_next;
  logic [  MODE_BITS-1:0] mode_next;
  logic                   track_next;
  logic                   hold_next;
  logic                   gain2_next;
  logic                   plates_next;

  // Synchronise en
  // The state flops are the second stage. Only they sample enable_meta, which
  // keeps the latency from en to bias_en at 10 to 20 ns.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) enable_meta <= 1'b0;
    else enable_meta <= en;
  end

  // Synchronise the mode inputs
  // Both stages run without reset, so that they follow the inputs through a
  // reset and a burst that starts at its release takes the mode of the inputs.
  assign mode_request[GAIN2] = gain2;

  always_ff @(posedge clk) begin
    mode_meta <= mode_request;
    mode_sync <= mode_meta;
  end

  // Choose the next state
  always_comb begin
    burst_next      = bias_en;
    waking_next     = waking;
    closing_next    = 1'b0;
    slot_next       = slot;
    wake_count_next = wake_count;
    mode_next       = mode;

    if (!bias_en) begin
      if (enable_meta) begin
        burst_next      = 1'b1;
        waking_next     = 1'b1;
        wake_count_next = COUNT_WIDTH'(BIAS_CYCLES - 1);
        mode_next       = mode_sync;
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
  assign track_next    = sampling_next && (waking_next || slot_next < 4'(TRACK_END));
  assign hold_next     = sampling_next && !waking_next && slot_next >= 4'(HOLD_START);
  assign gain2_next    = mode_next[GAIN2];

  // Hold the plates on vcm in a gain-2 wake until the last three clocks
  // The first sample then tracks vin from vcm for 30 ns, as every later one
  // does, so the residue of that tracking is the same in every sample.
  assign plates_next   = waking_next && gain2_next && wake_count_next >= COUNT_WIDTH'(TRACK_END);

  // Register state and rising-edge phases
  // The mode changes on the edge where a burst starts, which is also where
  // bias_en and phi1 rise, so a phase gated by the mode register could glitch
  // there. Each mode's phases come from flops of their own that take the
  // next mode instead.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bias_en      <= 1'b0;
      waking       <= 1'b0;
      closing      <= 1'b0;
      slot         <= '0;
      wake_count   <= '0;
      mode         <= '0;
      track        <= 1'b0;
      hold         <= 1'b0;
      strobe       <= 1'b0;
      waking_gain1 <= 1'b0;
      track_gain2  <= 1'b0;
      plates_held  <= 1'b0;
      hold_gain2   <= 1'b0;
      join_closed  <= 1'b0;
    end else begin
      bias_en      <= burst_next;
      waking       <= waking_next;
      closing      <= closing_next;
      slot         <= slot_next;
      wake_count   <= wake_count_next;
      mode         <= mode_next;
      track        <= track_next;
      hold         <= hold_next;
      strobe       <= sampling_next && !waking_next && slot_next == 4'(STROBE_SLOT);
      waking_gain1 <= waking_next && !gain2_next;
      track_gain2  <= track_next && gain2_next && !plates_next;
      plates_held  <= plates_next;
      hold_gain2   <= hold_next && gain2_next;
      join_closed  <= burst_next && !gain2_next;
    end
  end

  // Delay the track window by half a clock, and open the gain-2 hold half a clock early
  // The mode only changes on rising edges, so it is steady when the falling
  // edge samples it. In gain 2 the hold opens at 95 ns, after the capture
  // edge, and tracking starts at 0 ns, because vin charges 2 pF through its
  // source and 25 ns of tracking left about 2 mV of the plates' start at vcm.
  // The reset closes at 95 ns as well, where the burst goes on, so that out
  // returns to vcm before the plates meet vin. A sample then kept under
  // 0.1 mV of the last hold, against 0.6 mV with the reset from 0 ns.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      track_late       <= 1'b0;
      track_late_gain1 <= 1'b0;
      track_gain2_late <= 1'b0;
      hold_cut         <= 1'b0;
      reset_early      <= 1'b0;
      plates_cut       <= 1'b0;
    end else begin
      track_late       <= track;
      track_late_gain1 <= track && !mode[GAIN2];
      track_gain2_late <= track_gain2;
      hold_cut         <= hold && mode[GAIN2] && slot == 4'(LAST_SLOT);
      reset_early      <= hold && mode[GAIN2] && slot == 4'(LAST_SLOT) && enable_meta;
      plates_cut       <= plates_held && wake_count == COUNT_WIDTH'(TRACK_END);
    end
  end

  // Combine the two edges
  // Each gate input changes on a different clock edge or both move the same
  // way, so no phase can glitch. The gain-2 terms are low in sleep and in
  // gain 1, and the gain-1 terms in gain 2.
  assign phi1  = track_late_gain1 || waking_gain1 || track_gain2 || track_gain2_late;
  assign phi1e = (track && (track_late || waking || track_gain2)) || reset_early;
  assign phi2  = (hold && !hold_cut) || (plates_held && !plates_cut);
  assign phi1b = track_gain2 || track_gain2_late;
  assign phi2b = (hold_gain2 && !hold_cut) || (plates_held && !plates_cut);
  assign phij  = join_closed;
  assign ready = strobe;

endmodule
