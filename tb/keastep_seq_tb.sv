// Keastep sequencer testbench

`timescale 1ns / 1ps

module keastep_seq_tb #(
    parameter int BIAS_CYCLES = 8
);

  localparam real PERIOD_NS = 10.0;
  localparam real TOLERANCE_NS = 0.0005;
  localparam real SETTLE_NS = 0.001;
  localparam int MAX_EDGES = 4096;
  localparam real TIME_LIMIT_NS = 20000.0;

  // Phase table, ns from the start of the sample
  localparam real PHI1_RISE = 5.0;
  localparam real PHI1_FALL = 35.0;
  localparam real PHI1E_RISE = 5.0;
  localparam real PHI1E_FALL = 30.0;
  localparam real PHI2_RISE = 40.0;
  localparam real PHI2_FALL = 100.0;
  localparam real READY_RISE = 80.0;
  localparam real READY_FALL = 90.0;

  // Latency of the two-stage synchroniser from en to bias_en
  localparam real SYNC_MIN_NS = 10.0;
  localparam real SYNC_MAX_NS = 20.0;

  // Worst wake of the wake bench (ss_cold, vin = 1.15 V, extracted layout), from
  // signoff sim signoff/keastep.toml wake --corner tt,ss_cold,ss_hot,ff_hot.
  // That bench raises en 0.1 ns after a rising edge, so bias_en follows 19.9 ns later.
  localparam real WAKE_NS = 140.2;
  localparam real WAKE_ENABLE_OFFSET_NS = 0.1;
  localparam real WAKE_AFTER_BIAS_NS = WAKE_NS - (2.0 * PERIOD_NS - WAKE_ENABLE_OFFSET_NS);

  // Worst bias restart of the same runs (ss_hot, vin = 1.15 V), and the reset loop's settling
  localparam real BIAS_RESTART_NS = 41.4;
  localparam real RESET_SETTLE_NS = 20.0;

  // Model checks
  localparam real VCM = 0.9;
  localparam real SETTLED_TOLERANCE_V = 1e-3;
  localparam real HELD_TOLERANCE_V = 3e-3;
  localparam int LEVELS = 7;

  // Output indices of the edge log
  localparam int BIAS = 0;
  localparam int PHI1 = 1;
  localparam int PHI1E = 2;
  localparam int PHI2 = 3;
  localparam int READY = 4;
  localparam int OUTPUTS = 5;
  localparam int RULES = 6;

  logic clk = 1'b0;
  logic rst_n;
  logic en = 1'b0;
  logic bias_en;
  logic phi1;
  logic phi1e;
  logic phi2;
  logic ready;
  real vin = 0.65;
  real vcm = VCM;
  real out;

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
      .bias_en(bias_en),
      .phi1(phi1),
      .phi1e(phi1e),
      .phi2(phi2),
      .ready(ready)
  );

  keastep_model model (
      .vin(vin),
      .vcm(vcm),
      .out(out),
      .en(bias_en),
      .phi1(phi1),
      .phi1e(phi1e),
      .phi2(phi2)
  );

  int failures = 0;
  logic checking = 1'b0;

  real edge_time[OUTPUTS][MAX_EDGES];
  logic edge_value[OUTPUTS][MAX_EDGES];
  int edge_count[OUTPUTS];
  logic rule_broken[RULES];

  int bursts = 0;
  int burst_samples = 0;
  int samples_checked = 0;
  int samples_cut = 0;
  logic first_ready_pending = 1'b0;
  logic en_rose_awake = 1'b0;
  real en_rise_time = -1e9;
  real en_offset = -1.0;
  real last_clock_rise = -1e9;
  real reset_fall_time = -1e9;
  real reset_rise_time = -1e9;
  real bias_rise_time = -1e9;
  real bias_fall_time = -1e9;
  real wake_start_time = -1e9;
  real captured_value;
  real captured_time = -1e9;
  real hold_end_value;
  real hold_end_time = -1e9;
  real worst_settled_v = 0.0;
  real worst_held_v = 0.0;
  real shortest_wake_ns = 1e9;
  int level_index = 0;

  // Report a failure
  function automatic void fail(input string reason);
    failures++;
    $display("FAIL %.3f ns: %s", $realtime, reason);
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic logic near(input real first, input real second);
    return magnitude(first - second) <= TOLERANCE_NS;
  endfunction

  // Avoid $isunknown, which Icarus 13 misreads on some concatenations
  function automatic logic known(input logic value);
    return value === 1'b0 || value === 1'b1;
  endfunction

  function automatic string signal_name(input int signal);
    case (signal)
      BIAS: return "bias_en";
      PHI1: return "phi1";
      PHI1E: return "phi1e";
      PHI2: return "phi2";
      default: return "ready";
    endcase
  endfunction

  function automatic string edge_name(input logic value);
    if (value === 1'b1) return "rise";
    if (value === 1'b0) return "fall";
    return "step to x";
  endfunction

  function automatic real level_value(input int index);
    case (index)
      0: return 0.65;
      1: return 0.9;
      2: return 1.15;
      3: return 0.775;
      4: return 1.025;
      5: return 0.7;
      default: return 1.1;
    endcase
  endfunction

  // Log every output edge
  // Two changes in one time step that cancel are a zero-width event of the
  // simulator's ordering, not a pulse, so they are dropped from the log.
  function automatic void log_edge(input int signal, input logic value);
    int last;
    last = edge_count[signal] - 1;
    if (last >= 0 && edge_time[signal][last] == $realtime) begin
      if (last >= 1 && edge_value[signal][last-1] === value) edge_count[signal]--;
      else edge_value[signal][last] = value;
      return;
    end
    if (edge_count[signal] == MAX_EDGES) begin
      fail($sformatf("the edge log of %s is full", signal_name(signal)));
      return;
    end
    edge_time[signal][edge_count[signal]] = $realtime;
    edge_value[signal][edge_count[signal]] = value;
    edge_count[signal]++;
  endfunction

  always @(bias_en) log_edge(BIAS, bias_en);
  always @(phi1) log_edge(PHI1, phi1);
  always @(phi1e) log_edge(PHI1E, phi1e);
  always @(phi2) log_edge(PHI2, phi2);
  always @(ready) log_edge(READY, ready);

  function automatic real last_edge(input int signal, input logic value);
    for (int index = edge_count[signal] - 1; index >= 0; index--)
      if (edge_value[signal][index] === value) return edge_time[signal][index];
    return -1e9;
  endfunction

  // Give an output's level just before a time, whatever the order of events at that time
  function automatic logic level_before(input int signal, input real time_ns);
    for (int index = edge_count[signal] - 1; index >= 0; index--)
      if (edge_time[signal][index] < time_ns) return edge_value[signal][index];
    return 1'bx;
  endfunction

  function automatic int edges_between(input int signal, input real from, input real to);
    int found;
    found = 0;
    for (int index = 0; index < edge_count[signal]; index++)
      if (edge_time[signal][index] > from + TOLERANCE_NS && edge_time[signal][index] <= to + TOLERANCE_NS) found++;
    return found;
  endfunction

  // Compare the edges of one output in (from, to] with up to two expected ones
  function automatic void expect_edges(input string label, input int signal, input real origin, input real from,
                                       input real to, input int count, input real first_time, input logic first_value,
                                       input real second_time, input logic second_value);
    int found;
    real want_time;
    logic want_value;
    found = 0;
    for (int index = 0; index < edge_count[signal]; index++) begin
      if (edge_time[signal][index] <= from + TOLERANCE_NS || edge_time[signal][index] > to + TOLERANCE_NS) continue;
      if (found >= count) begin
        fail($sformatf("%s: extra %s %s at %.3f ns", label, signal_name(signal), edge_name(edge_value[signal][index]),
                       edge_time[signal][index] - origin));
      end else begin
        want_time = found == 0 ? first_time : second_time;
        want_value = found == 0 ? first_value : second_value;
        if (!near(edge_time[signal][index], want_time) || edge_value[signal][index] !== want_value)
          fail($sformatf("%s: %s %s at %.3f ns, expected a %s at %.3f ns", label, signal_name(signal),
                         edge_name(edge_value[signal][index]), edge_time[signal][index] - origin, edge_name(want_value),
                         want_time - origin));
      end
      found++;
    end
    if (found < count) begin
      want_time = found == 0 ? first_time : second_time;
      want_value = found == 0 ? first_value : second_value;
      fail($sformatf("%s: no %s %s at %.3f ns", label, signal_name(signal), edge_name(want_value), want_time - origin));
    end
  endfunction

  // Check the levels that must hold at every instant
  // A rule counts once when it breaks, not again while it stays broken.
  function automatic void check_rule(input int rule, input logic holds, input string what);
    if (!holds && !rule_broken[rule])
      fail($sformatf("%s (bias_en %b phi1 %b phi1e %b phi2 %b ready %b rst_n %b)", what, bias_en, phi1, phi1e, phi2,
                     ready, rst_n));
    rule_broken[rule] = !holds;
  endfunction

  function automatic void check_levels();
    logic any_high;
    any_high = bias_en === 1'b1 || phi1 === 1'b1 || phi1e === 1'b1 || phi2 === 1'b1 || ready === 1'b1;
    check_rule(0, known(bias_en) && known(phi1) && known(phi1e) && known(phi2) && known(ready),
               "an output is unknown or floating");
    check_rule(1, !(phi2 === 1'b1 && (phi1 === 1'b1 || phi1e === 1'b1)), "phi2 overlaps phi1 or phi1e");
    check_rule(2, !(phi1e === 1'b1 && phi1 !== 1'b1), "phi1e is high outside phi1");
    check_rule(3, !(ready === 1'b1 && phi2 !== 1'b1), "ready is high outside the hold");
    check_rule(4, bias_en === 1'b1 || !any_high, "a phase or ready is high in sleep");
    check_rule(5, rst_n !== 1'b0 || !any_high, "an output is high in reset");
  endfunction

  always @(bias_en or phi1 or phi1e or phi2 or ready or rst_n) begin
    #(SETTLE_NS);
    if (checking) check_levels();
  end

  always @(clk) begin
    #(SETTLE_NS);
    if (checking) check_levels();
  end

  // Start checking at the first reset release
  always @(posedge rst_n) begin
    reset_rise_time = $realtime;
    checking = 1'b1;
  end

  always @(negedge rst_n) reset_fall_time = $realtime;

  // Follow en
  always @(posedge clk) last_clock_rise = $realtime;

  always @(posedge en) begin
    en_rise_time = $realtime;
    en_offset = $realtime - last_clock_rise;
    en_rose_awake = bias_en === 1'b1;
  end

  // Check bias_en against en at the previous rising edge
  logic previous_en = 1'b0;
  logic previous_reset = 1'b0;
  real previous_edge = -1e9;

  always @(posedge clk) begin : synchroniser
    logic en_now;
    logic reset_now;
    logic bias_before;
    logic expected;
    real clock_time;
    en_now = en;
    reset_now = rst_n;
    clock_time = $realtime;
    bias_before = level_before(BIAS, clock_time);
    #(SETTLE_NS);
    if (checking && reset_now === 1'b1 && bias_before === 1'b0) begin
      expected = previous_reset === 1'b1 && previous_en === 1'b1 && reset_fall_time < previous_edge;
      if (bias_en !== expected)
        fail($sformatf("bias_en is %b after a rising edge whose previous edge saw en %b", bias_en, previous_en));
    end
    previous_en = en_now;
    previous_reset = reset_now;
    previous_edge = clock_time;
  end

  // Start a burst
  always @(posedge bias_en) begin
    if (checking) begin
      bursts++;
      burst_samples = 0;
      first_ready_pending = 1'b1;
      bias_rise_time = $realtime;
      check_latency();
      fork
        check_restart($realtime, bursts);
      join_none
    end
  end

  always @(negedge bias_en) bias_fall_time = $realtime;

  function automatic void check_latency();
    real latency;
    if (en_rose_awake) begin
      // en came back after the last capture edge of a burst: one clock of sleep, then a full restart
      if (!near(bias_rise_time - bias_fall_time, PERIOD_NS))
        fail($sformatf("burst %0d: bias_en rose %.3f ns after it fell, expected one clock", bursts,
                       bias_rise_time - bias_fall_time));
      wake_start_time = -1e9;
    end else begin
      wake_start_time = en_rise_time > reset_rise_time ? en_rise_time : reset_rise_time;
      latency = bias_rise_time - wake_start_time;
      if (latency < SYNC_MIN_NS - TOLERANCE_NS || latency > SYNC_MAX_NS + TOLERANCE_NS)
        fail($sformatf("burst %0d: bias_en rose %.3f ns after en, outside %.0f to %.0f ns", bursts, latency,
                       SYNC_MIN_NS, SYNC_MAX_NS));
    end
  endfunction

  // Check the bias restart, from the bias_en rise to the first phi1e fall
  task automatic check_restart(input real start, input int burst);
    real stop;
    string label;
    stop = start + BIAS_CYCLES * PERIOD_NS;
    label = $sformatf("restart of burst %0d", burst);
    if (BIAS_CYCLES * PERIOD_NS < BIAS_RESTART_NS + RESET_SETTLE_NS)
      fail($sformatf("%s: %0d clocks are shorter than the bias restart and reset settling, %.1f ns", label,
                     BIAS_CYCLES, BIAS_RESTART_NS + RESET_SETTLE_NS));
    #(stop - $realtime + SETTLE_NS);
    if (reset_fall_time > start) return;
    expect_edges(label, BIAS, start, start - PERIOD_NS, stop, 1, start, 1'b1, 0.0, 1'b0);
    expect_edges(label, PHI1, start, start - PERIOD_NS, stop, 1, start, 1'b1, 0.0, 1'b0);
    expect_edges(label, PHI1E, start, start - PERIOD_NS, stop, 2, start, 1'b1, stop, 1'b0);
    expect_edges(label, PHI2, start, start - PERIOD_NS, stop, 0, 0.0, 1'b0, 0.0, 1'b0);
    expect_edges(label, READY, start, start - PERIOD_NS, stop, 0, 0.0, 1'b0, 0.0, 1'b0);
  endtask

  // Keep what the model holds at each capture edge and at the end of each hold
  always @(posedge clk) begin
    if (level_before(READY, $realtime) === 1'b1) begin
      captured_value = out;
      captured_time = $realtime;
    end
    if (level_before(PHI2, $realtime) === 1'b1) begin
      hold_end_value = out;
      hold_end_time = $realtime;
    end
  end

  // Step vin through its levels at the start of every hold
  always @(posedge phi2) begin
    level_index = (level_index + 1) % LEVELS;
    vin = level_value(level_index);
  end

  // Check a sample from the fall of its phi1e
  always @(negedge phi1e) begin
    if (checking && rst_n === 1'b1) begin
      burst_samples++;
      fork
        check_sample($realtime - PHI1E_FALL, bursts, burst_samples, vin);
      join_none
    end
  end

  task automatic check_sample(input real origin, input int burst, input int sample, input real sampled);
    string label;
    logic first;
    logic en_at_capture;
    real end_time;
    real from;

    label = $sformatf("sample %0d of burst %0d", sample, burst);
    first = sample == 1;
    end_time = origin + PHI2_FALL;

    // Note en at the capture edge, which decides whether the burst goes on
    #(origin + READY_FALL - $realtime);
    en_at_capture = en;
    #(end_time - $realtime + SETTLE_NS);
    if (reset_fall_time > origin) begin
      samples_cut++;
      return;
    end
    samples_checked++;

    // Compare every edge with the phase table
    // The first sample's track is the restart, which check_restart covers.
    from = first ? origin + PHI1E_FALL : origin;
    expect_edges(label, BIAS, origin, from, end_time, 0, 0.0, 1'b0, 0.0, 1'b0);
    if (first) begin
      expect_edges(label, PHI1, origin, from, end_time, 1, origin + PHI1_FALL, 1'b0, 0.0, 1'b0);
      expect_edges(label, PHI1E, origin, from, end_time, 0, 0.0, 1'b0, 0.0, 1'b0);
    end else begin
      expect_edges(label, PHI1, origin, from, end_time, 2, origin + PHI1_RISE, 1'b1, origin + PHI1_FALL, 1'b0);
      expect_edges(label, PHI1E, origin, from, end_time, 2, origin + PHI1E_RISE, 1'b1, origin + PHI1E_FALL, 1'b0);
    end
    expect_edges(label, PHI2, origin, from, end_time, 2, origin + PHI2_RISE, 1'b1, origin + PHI2_FALL, 1'b0);
    expect_edges(label, READY, origin, from, end_time, 2, origin + READY_RISE, 1'b1, origin + READY_FALL, 1'b0);

    // Check the model's output at the capture edge
    if (!near(captured_time, origin + READY_FALL)) begin
      fail($sformatf("%s: no capture edge at %.3f ns", label, READY_FALL));
    end else if (captured_value != captured_value) begin
      fail($sformatf("%s: out is unknown at the capture edge", label));
    end else if (!near(hold_end_time, end_time)) begin
      fail($sformatf("%s: the hold does not last until %.3f ns", label, PHI2_FALL));
    end else begin
      if (magnitude(captured_value - hold_end_value) > worst_settled_v)
        worst_settled_v = magnitude(captured_value - hold_end_value);
      if (magnitude(captured_value - sampled) > worst_held_v) worst_held_v = magnitude(captured_value - sampled);
      if (magnitude(captured_value - hold_end_value) > SETTLED_TOLERANCE_V)
        fail($sformatf("%s: out is %.6f V at the capture edge and settles to %.6f V", label, captured_value,
                       hold_end_value));
      if (magnitude(captured_value - sampled) > HELD_TOLERANCE_V)
        fail($sformatf("%s: out holds %.6f V for vin = %.6f V", label, captured_value, sampled));
    end

    // Close the burst one clock after this hold, or start the next sample
    #(end_time + PERIOD_NS - $realtime + SETTLE_NS);
    if (reset_fall_time > origin) return;
    if (en_at_capture !== 1'b1) begin
      label = $sformatf("close after sample %0d of burst %0d", sample, burst);
      expect_edges(label, BIAS, end_time, end_time, end_time + PERIOD_NS, 1, end_time + PERIOD_NS, 1'b0, 0.0, 1'b0);
      expect_edges(label, PHI1, end_time, end_time, end_time + PERIOD_NS, 0, 0.0, 1'b0, 0.0, 1'b0);
      expect_edges(label, PHI1E, end_time, end_time, end_time + PERIOD_NS, 0, 0.0, 1'b0, 0.0, 1'b0);
      expect_edges(label, PHI2, end_time, end_time, end_time + PERIOD_NS, 0, 0.0, 1'b0, 0.0, 1'b0);
      expect_edges(label, READY, end_time, end_time, end_time + PERIOD_NS, 0, 0.0, 1'b0, 0.0, 1'b0);
    end else begin
      expect_edges($sformatf("sample %0d of burst %0d", sample + 1, burst), BIAS, end_time, end_time,
                   end_time + PERIOD_NS, 0, 0.0, 1'b0, 0.0, 1'b0);
      #(end_time + PHI1E_FALL - $realtime + SETTLE_NS);
      if (reset_fall_time > origin) return;
      if (!near(last_edge(PHI1E, 1'b0), end_time + PHI1E_FALL))
        fail($sformatf("burst %0d: en was high at the capture edge of sample %0d, but no sample follows", burst,
                       sample));
    end
  endtask

  // Check the first strobe of a burst against the measured wake
  // Everything after bias_en is locked to the clock, so the output settles as
  // long after bias_en as in the wake bench, whatever the latency of en. The
  // wake figure itself is compared with en only where en sits as in that bench.
  always @(posedge ready) begin : first_strobe
    real after_bias;
    real after_enable;
    if (checking && rst_n === 1'b1 && first_ready_pending) begin
      first_ready_pending = 1'b0;
      after_bias = $realtime - bias_rise_time;
      if (after_bias < WAKE_AFTER_BIAS_NS - TOLERANCE_NS)
        fail($sformatf("burst %0d: ready rose %.3f ns after bias_en, before the output settles (%.1f ns)", bursts,
                       after_bias, WAKE_AFTER_BIAS_NS));
      if (wake_start_time > -1e8) begin
        after_enable = $realtime - wake_start_time;
        if (after_enable < shortest_wake_ns) shortest_wake_ns = after_enable;
        $display("burst %0d: bias_en %.3f ns and first ready %.3f ns after the wake started", bursts,
                 bias_rise_time - wake_start_time, after_enable);
        if (wake_start_time == en_rise_time && near(en_offset, WAKE_ENABLE_OFFSET_NS) && after_enable < WAKE_NS)
          fail($sformatf("burst %0d: ready rose %.3f ns after en, before the measured wake of %.1f ns", bursts,
                         after_enable, WAKE_NS));
      end else begin
        $display("burst %0d: first ready %.3f ns after bias_en", bursts, after_bias);
      end
    end
  end

  // Scenario steps
  real origin;

  task automatic after_clock(input real offset);
    @(posedge clk);
    #(offset);
  endtask

  task automatic run_to(input real time_ns);
    #(time_ns - $realtime);
  endtask

  // Wait for the next sample's phi1e fall, and give that sample's start
  task automatic next_sample(output real start);
    logic found;
    found = 1'b0;
    while (!found) begin
      @(negedge phi1e);
      found = rst_n === 1'b1;
    end
    start = $realtime - PHI1E_FALL;
  endtask

  task automatic skip_samples(input int count, output real start);
    for (int index = 0; index < count; index++) next_sample(start);
  endtask

  // Wait for bias_en to fall and compare the burst's length
  task automatic expect_burst(input string name, input int samples);
    @(negedge bias_en);
    #(SETTLE_NS);
    if (burst_samples != samples)
      fail($sformatf("%s: the burst held %0d samples, expected %0d", name, burst_samples, samples));
    $display("%s: %0d samples", name, burst_samples);
  endtask

  task automatic expect_quiet(input string name, input real duration);
    real start;
    start = $realtime;
    #(duration);
    for (int signal = 0; signal < OUTPUTS; signal++)
      if (edges_between(signal, start, $realtime) != 0)
        fail($sformatf("%s: %s moved in sleep", name, signal_name(signal)));
    $display("%s: no output moved in %.0f ns", name, duration);
  endtask

  task automatic assert_reset(input string name);
    rst_n = 1'b0;
    #(SETTLE_NS);
    if (bias_en !== 1'b0 || phi1 !== 1'b0 || phi1e !== 1'b0 || phi2 !== 1'b0 || ready !== 1'b0)
      fail($sformatf("%s: an output is not low 1 ps after rst_n fell", name));
    $display("%s: every output low 1 ps after rst_n fell", name);
  endtask

  task automatic scenario(input string name);
    $display("== %s at %.3f ns", name, $realtime);
  endtask

  // Drive the clock with rising edges at 2.55 ns plus whole periods, as the transistor benches do
  initial begin
    #2.55;
    forever begin
      clk = 1'b1;
      #(PERIOD_NS / 2);
      clk = 1'b0;
      #(PERIOD_NS / 2);
    end
  end

  initial begin
    $display("keastep_seq_tb: BIAS_CYCLES = %0d", BIAS_CYCLES);
    for (int rule = 0; rule < RULES; rule++) rule_broken[rule] = 1'b0;
    for (int signal = 0; signal < OUTPUTS; signal++) edge_count[signal] = 0;
    // Assert reset by an edge, so the falling-edge flop clears too
    #1.0 rst_n = 1'b0;
    #4.05 rst_n = 1'b1;
    #40;

    // Wake as the wake bench does, and drop en in the hold of the eighth sample
    scenario("burst of eight");
    after_clock(WAKE_ENABLE_OFFSET_NS);
    en = 1'b1;
    skip_samples(8, origin);
    run_to(origin + 60.0);
    en = 1'b0;
    expect_burst("burst of eight", 8);
    expect_quiet("sleep after a burst", 200.0);

    // Drop en just before a capture edge, so that sample is the last
    scenario("drop before the capture edge");
    after_clock(4.3);
    en = 1'b1;
    skip_samples(3, origin);
    run_to(origin + 89.7);
    en = 1'b0;
    expect_burst("drop before the capture edge", 3);
    #150;

    // Drop en after a capture edge, which the burst sees only at the next one
    scenario("drop after the capture edge");
    after_clock(7.9);
    en = 1'b1;
    skip_samples(2, origin);
    run_to(origin + 94.2);
    en = 1'b0;
    expect_burst("drop after the capture edge", 3);
    #150;

    // Drop en in the track of the second sample
    scenario("drop in the track");
    after_clock(2.2);
    en = 1'b1;
    skip_samples(1, origin);
    run_to(origin + 100.0 + 12.3);
    en = 1'b0;
    expect_burst("drop in the track", 2);
    #150;

    // Raise en again in the closing clock
    scenario("raise in the closing clock");
    after_clock(5.5);
    en = 1'b1;
    skip_samples(2, origin);
    run_to(origin + 50.0);
    en = 1'b0;
    run_to(origin + 103.1);
    en = 1'b1;
    expect_burst("burst before the closing clock", 2);
    skip_samples(1, origin);
    run_to(origin + 70.0);
    en = 1'b0;
    expect_burst("burst after the closing clock", 1);
    #150;

    // Raise en again after the last capture edge, before the hold ends
    scenario("raise after the last capture edge");
    after_clock(0.1);
    en = 1'b1;
    skip_samples(2, origin);
    run_to(origin + 50.0);
    en = 1'b0;
    run_to(origin + 96.4);
    en = 1'b1;
    expect_burst("burst before the late raise", 2);
    skip_samples(2, origin);
    run_to(origin + 45.0);
    en = 1'b0;
    expect_burst("burst after the late raise", 2);
    #150;

    // A pulse between two rising edges never reaches the state flops
    scenario("pulses between rising edges");
    after_clock(1.0);
    en = 1'b1;
    #6.5 en = 1'b0;
    expect_quiet("pulse of 6.5 ns after a rising edge", 60.0);
    after_clock(3.0);
    en = 1'b1;
    #5.0 en = 1'b0;
    expect_quiet("pulse of 5 ns across a falling edge", 60.0);

    // A pulse across a rising edge wakes a whole burst of one sample
    scenario("pulses across a rising edge");
    after_clock(6.0);
    en = 1'b1;
    #7.0 en = 1'b0;
    expect_burst("pulse of 7 ns across a rising edge", 1);
    #150;
    after_clock(9.5);
    en = 1'b1;
    #1.0 en = 1'b0;
    expect_burst("pulse of 1 ns across a rising edge", 1);
    #150;

    // Raise en just before a rising edge, the shortest latency
    scenario("shortest latency");
    after_clock(9.9);
    en = 1'b1;
    skip_samples(4, origin);
    run_to(origin + 45.0);
    en = 1'b0;
    expect_burst("shortest latency", 4);
    #150;

    // A low pulse of en inside a hold is missed
    scenario("low pulse in a hold");
    after_clock(0.1);
    en = 1'b1;
    skip_samples(2, origin);
    run_to(origin + 62.0);
    en = 1'b0;
    #5.0 en = 1'b1;
    skip_samples(1, origin);
    run_to(origin + 60.0);
    en = 1'b0;
    expect_burst("low pulse in a hold", 3);
    #150;

    // A low pulse across a capture edge ends the burst, and en high again wakes the next
    scenario("low pulse across a capture edge");
    after_clock(0.1);
    en = 1'b1;
    skip_samples(2, origin);
    run_to(origin + 87.5);
    en = 1'b0;
    run_to(origin + 93.5);
    en = 1'b1;
    expect_burst("burst before the low pulse", 2);
    skip_samples(1, origin);
    run_to(origin + 50.0);
    en = 1'b0;
    expect_burst("burst after the low pulse", 1);
    #150;

    // Reset in the track of the fourth sample with en held, then wake cleanly
    scenario("reset in a track");
    after_clock(0.1);
    en = 1'b1;
    skip_samples(3, origin);
    run_to(origin + 100.0 + 17.3);
    assert_reset("reset in a track");
    #23.4 rst_n = 1'b1;
    skip_samples(2, origin);
    run_to(origin + 55.0);
    en = 1'b0;
    expect_burst("wake after the reset in a track", 2);
    #150;

    // Reset in a hold before its capture edge, with en dropped in reset
    scenario("reset in a hold");
    after_clock(0.1);
    en = 1'b1;
    skip_samples(2, origin);
    run_to(origin + 63.2);
    assert_reset("reset in a hold");
    #12.1 en = 1'b0;
    #29.6 rst_n = 1'b1;
    expect_quiet("sleep after the reset in a hold", 100.0);

    // Reset in the bias restart with en held
    scenario("reset in the restart");
    after_clock(0.1);
    en = 1'b1;
    @(posedge bias_en);
    #33.3;
    assert_reset("reset in the restart");
    #7.7 rst_n = 1'b1;
    skip_samples(2, origin);
    run_to(origin + 50.0);
    en = 1'b0;
    expect_burst("wake after the reset in the restart", 2);
    #150;

    // Run a long burst through every input level
    scenario("long burst");
    after_clock(0.1);
    en = 1'b1;
    skip_samples(12, origin);
    run_to(origin + 75.0);
    en = 1'b0;
    expect_burst("long burst", 12);
    expect_quiet("final sleep", 200.0);

    report();
  end

  // Stop a scenario that waits for an edge that never comes
  initial begin
    #(TIME_LIMIT_NS);
    fail($sformatf("the scenarios did not finish in %.0f ns", TIME_LIMIT_NS));
    report();
  end

  task automatic report();
    if (samples_checked == 0) fail("no sample was checked");
    $display("bursts: %0d, samples checked: %0d, samples cut by reset: %0d", bursts, samples_checked, samples_cut);
    $display("shortest wake to the first ready: %.3f ns", shortest_wake_ns);
    $display("largest move of out after its capture edge: %.4f mV", worst_settled_v * 1e3);
    $display("largest held error against vin: %.4f mV", worst_held_v * 1e3);
    $display("failures = %0d", failures);
    $finish;
  endtask

endmodule
