// Keastep sequencer reset test

`timescale 1ns / 1ps

module keastep_seq_reset_tb #(
    parameter int BIAS_CYCLES = 8
);

  localparam real HALF_PERIOD_NS = 5.0;
  localparam real SETTLE_NS = 0.001;
  localparam int CLOCKS_IN_RESET = 3;
  localparam int CLOCKS_IN_SLEEP = 10;
  localparam int MODE_SETUP_CLOCKS = 3;
  localparam int CLOCKS_IN_BURST = 30;
  localparam int OUTPUTS = 8;

  // Leave every input and register unknown at the start
  logic clk;
  logic rst_n;
  logic en;
  logic gain2;
  wire bias_en;
  wire phi1;
  wire phi1e;
  wire phi2;
  wire phi1b;
  wire phi2b;
  wire phij;
  wire ready;

`ifdef NETLIST
  keastep_seq sequencer (
`else
  keastep_seq #(
      .BIAS_CYCLES(BIAS_CYCLES)
  ) sequencer (
`endif
      .clk(clk),
      .rst_n(rst_n),
      .en(en),
      .gain2(gain2),
      .bias_en(bias_en),
      .phi1(phi1),
      .phi1e(phi1e),
      .phi2(phi2),
      .phi1b(phi1b),
      .phi2b(phi2b),
      .phij(phij),
      .ready(ready)
  );

  logic checking = 1'b0;
  logic flagged[OUTPUTS];
  int unknown_outputs = 0;
  int unknown_readings = 0;
  int readings = 0;
  int clock_checks = 0;

  // Count an output once, however often it reads unknown
  function automatic void check_output(input int index, input string name, input logic value, input string when);
    readings++;
    if (value !== 1'b0 && value !== 1'b1) begin
      unknown_readings++;
      $display("UNKNOWN %.3f ns: %s is %b %s", $realtime, name, value, when);
      if (!flagged[index]) begin
        flagged[index] = 1'b1;
        unknown_outputs++;
      end
    end
  endfunction

  function automatic void check_outputs(input string when);
    check_output(0, "bias_en", bias_en, when);
    check_output(1, "phi1", phi1, when);
    check_output(2, "phi1e", phi1e, when);
    check_output(3, "phi2", phi2, when);
    check_output(4, "phi1b", phi1b, when);
    check_output(5, "phi2b", phi2b, when);
    check_output(6, "phij", phij, when);
    check_output(7, "ready", ready, when);
  endfunction

  always @(bias_en or phi1 or phi1e or phi2 or phi1b or phi2b or phij or ready) begin
    if (checking) check_outputs("at an output change");
  end

  always @(clk) begin
    #(SETTLE_NS);
    if (checking) begin
      clock_checks++;
      check_outputs($sformatf("after a clock edge (clk %b, rst_n %b, en %b, gain2 %b)", clk, rst_n, en, gain2));
    end
  end

  task automatic run_clocks(input int count);
    repeat (count) begin
      clk = 1'b0;
      #(HALF_PERIOD_NS);
      clk = 1'b1;
      #(HALF_PERIOD_NS);
    end
  endtask

  initial begin
    $display("keastep_seq_reset_tb: BIAS_CYCLES = %0d", BIAS_CYCLES);
    for (int index = 0; index < OUTPUTS; index++) flagged[index] = 1'b0;

    // Assert reset with the clock and en still unknown
    #1.0 rst_n = 1'b0;
    #(SETTLE_NS);
    checking = 1'b1;
    check_outputs("1 ps after rst_n fell");

    // Clock en and gain2 through 0, 1 and x in reset
    // The mode synchroniser has no reset, so it still holds x from gain2
    // when rst_n is released.
    #2.0;
    en = 1'b0;
    run_clocks(CLOCKS_IN_RESET);
    #2.3 en = 1'b1;
    gain2 = 1'b0;
    run_clocks(CLOCKS_IN_RESET);
    #2.3 en = 1'bx;
    gain2 = 1'b1;
    run_clocks(CLOCKS_IN_RESET);
    #2.3 en = 1'b0;
    gain2 = 1'bx;
    run_clocks(CLOCKS_IN_RESET);

    // Release between edges with en low
    clk = 1'b0;
    #2.7 rst_n = 1'b1;
    #(SETTLE_NS);
    check_outputs("1 ps after rst_n rose");
    #(HALF_PERIOD_NS - 2.7 - SETTLE_NS);
    run_clocks(CLOCKS_IN_SLEEP);

    // Set gain2 and wake a burst
    gain2 = 1'b1;
    run_clocks(MODE_SETUP_CLOCKS);
    #2.3 en = 1'b1;
    run_clocks(CLOCKS_IN_BURST);

    if (clock_checks == 0) begin
      $display("UNKNOWN: no clock edge was checked");
      unknown_outputs = OUTPUTS;
    end
    $display("readings: %0d at %0d clock edges, unknown: %0d", readings, clock_checks, unknown_readings);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
