// Keastep sequencer testbench

`timescale 1ns / 1ps

module keastep_seq_tb #(
    parameter int BIAS_CYCLES = 8
);

  localparam real PERIOD_NS = 10.0;
  localparam real TOLERANCE_NS = 0.0005;
  localparam real SETTLE_NS = 0.001;
  localparam int MAX_EDGES = 4096;
  localparam real TIME_LIMIT_NS = 40000.0;

  // Phase table, ns from the start of the sample
  localparam real PHI1_RISE = 5.0;
  localparam real PHI1_FALL = 35.0;
  localparam real PHI1E_RISE = 5.0;
  localparam real PHI1E_FALL = 30.0;
  localparam real PHI2_RISE = 40.0;
  localparam real PHI2_FALL = 100.0;
  localparam real READY_RISE = 80.0;
  localparam real READY_FALL = 90.0;

  // Gain 2 tracks from 0 ns and opens its hold at 95 ns, after the capture edge
  // In a gain-2 wake phi2 and phi2b hold the plates on vcm, under the reset,
  // until the last 30 ns before the first phi1e fall, where phi1 and phi1b close.
  // phi1e closes at 95 ns too, as phi2 opens, where the burst goes on.
  localparam real GAIN2_PHI1_RISE = 0.0;
  localparam real GAIN2_PHI2_FALL = 95.0;
  localparam real GAIN2_PHI1E_RISE = 95.0;
  localparam real GAIN2_WAKE_TRACK_NS = 30.0;

  // Latency of the two-stage synchroniser from en to bias_en
  localparam real SYNC_MIN_NS = 10.0;
  localparam real SYNC_MAX_NS = 20.0;

  // Setup rule of gain2, and where the design samples it
  // gain2 must be steady from three clocks before en rises until bias_en
  // falls. The design takes the level that the rising edge two clocks before
  // bias_en rises sampled, which is the edge before the one that first sees en.
  localparam real MODE_SETUP_NS = 3 * PERIOD_NS;
  localparam real MODE_SAMPLE_NS = 2 * PERIOD_NS;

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

  // Signals of the edge log, outputs first
  localparam int BIAS = 0;
  localparam int PHI1 = 1;
  localparam int PHI1E = 2;
  localparam int PHI2 = 3;
  localparam int PHI1B = 4;
  localparam int PHI2B = 5;
  localparam int PHIJ = 6;
  localparam int READY = 7;
  localparam int OUTPUTS = 8;
  localparam int GAIN2_INPUT = 8;
  localparam int SIGNALS = 9;
  localparam int RULES = 12;

  logic clk = 1'b0;
  logic rst_n;
  logic en = 1'b0;
  logic gain2;
  logic bias_en;
  logic phi1;
  logic phi1e;
  logic phi2;
  logic phi1b;
  logic phi2b;
  logic phij;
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

  keastep_model model (
      .vin(vin),
      .vcm(vcm),
      .out(out),
      .en(bias_en),
      .phi1(phi1),
      .phi1e(phi1e),
      .phi2(phi2),
      .phi1b(phi1b),
      .phi2b(phi2b),
      .phij(phij)
  );

  int failures = 0;
  logic checking = 1'b0;

  real edge_time[SIGNALS][MAX_EDGES];
  logic edge_value[SIGNALS][MAX_EDGES];
  int edge_count[SIGNALS];
  logic rule_broken[RULES];

  int bursts = 0;
  int burst_samples = 0;
  int burst_gain = 1;
  int burst_gain_seen = 0;
  int bursts_in_gain[3];
  int setup_kept_bursts = 0;
  int window_bursts = 0;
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
  real worst_held_v[3];
  real shortest_wake_ns = 1e9;
  int level_index = 0;
  string scenario_name = "start";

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

  // Compare strings with ==, because a case on a string matches only its first item in Icarus 13
  function automatic string signal_name(input int signal);
    if (signal == BIAS) return "bias_en";
    if (signal == PHI1) return "phi1";
    if (signal == PHI1E) return "phi1e";
    if (signal == PHI2) return "phi2";
    if (signal == PHI1B) return "phi1b";
    if (signal == PHI2B) return "phi2b";
    if (signal == PHIJ) return "phij";
    if (signal == READY) return "ready";
    return "gain2";
  endfunction

  function automatic string edge_name(input logic value);
    if (value === 1'b1) return "rise";
    if (value === 1'b0) return "fall";
    return "step to x";
  endfunction

  // Held output levels, which vin reaches through the gain of the burst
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

  function automatic real input_for(input int index, input int gain);
    return VCM + (level_value(index) - VCM) / gain;
  endfunction

  // Log every output edge and every change of gain2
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
  always @(phi1b) log_edge(PHI1B, phi1b);
  always @(phi2b) log_edge(PHI2B, phi2b);
  always @(phij) log_edge(PHIJ, phij);
  always @(ready) log_edge(READY, ready);
  always @(gain2) log_edge(GAIN2_INPUT, gain2);

  function automatic real last_edge(input int signal, input logic value);
    for (int index = edge_count[signal] - 1; index >= 0; index--)
      if (edge_value[signal][index] === value) return edge_time[signal][index];
    return -1e9;
  endfunction

  // Give a signal's level just before a time, whatever the order of events at that time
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

  function automatic void expect_still(input string label, input int signal, input real origin, input real from,
                                       input real to);
    expect_edges(label, signal, origin, from, to, 0, 0.0, 1'b0, 0.0, 1'b0);
  endfunction

  // Compare a phase and its gain-2 copy, which moves with it in gain 2 and stays low in gain 1
  function automatic void expect_pair(input string label, input int signal, input int copy, input int gain,
                                      input real origin, input real from, input real to, input int count,
                                      input real first_time, input logic first_value, input real second_time,
                                      input logic second_value);
    expect_edges(label, signal, origin, from, to, count, first_time, first_value, second_time, second_value);
    if (gain == 2) expect_edges(label, copy, origin, from, to, count, first_time, first_value, second_time, second_value);
    else expect_still(label, copy, origin, from, to);
  endfunction

  // Check the levels that must hold at every instant
  // A rule counts once when it breaks, not again while it stays broken.
  function automatic void check_rule(input int rule, input logic holds, input string what);
    if (!holds && !rule_broken[rule])
      fail($sformatf("%s (bias_en %b phi1 %b phi1e %b phi2 %b phi1b %b phi2b %b phij %b ready %b rst_n %b, gain %0d)",
                     what, bias_en, phi1, phi1e, phi2, phi1b, phi2b, phij, ready, rst_n, burst_gain));
    rule_broken[rule] = !holds;
  endfunction

  function automatic void check_levels();
    logic any_high;
    logic awake;
    logic plates_held;
    any_high = bias_en === 1'b1 || phi1 === 1'b1 || phi1e === 1'b1 || phi2 === 1'b1 || phi1b === 1'b1
            || phi2b === 1'b1 || phij === 1'b1 || ready === 1'b1;
    awake = bias_en === 1'b1;
    plates_held = awake && burst_gain == 2
                  && $realtime - bias_rise_time < BIAS_CYCLES * PERIOD_NS - GAIN2_WAKE_TRACK_NS;
    check_rule(0, known(bias_en) && known(phi1) && known(phi1e) && known(phi2) && known(phi1b) && known(phi2b)
               && known(phij) && known(ready), "an output is unknown or floating");
    check_rule(1, !(phi2 === 1'b1 && (phi1 === 1'b1 || (phi1e === 1'b1 && !plates_held))),
               "phi2 overlaps phi1, or phi1e outside a gain-2 wake");
    check_rule(2, !(phi1e === 1'b1 && phi1 !== 1'b1 && !plates_held && !(awake && burst_gain == 2 && phi2 !== 1'b1)),
               "phi1e is high outside phi1, a gain-2 wake and the gap before a gain-2 sample");
    check_rule(3, !(ready === 1'b1 && phi2 !== 1'b1), "ready is high outside the hold");
    check_rule(4, awake || !any_high, "a phase or ready is high in sleep");
    check_rule(5, rst_n !== 1'b0 || !any_high, "an output is high in reset");
    check_rule(6, !(phi2b === 1'b1 && phi1b === 1'b1), "phi2b overlaps phi1b");
    check_rule(7, !(phi1b === 1'b1 && phi1 !== 1'b1), "phi1b is high outside phi1");
    check_rule(8, !(phi2b === 1'b1 && phi2 !== 1'b1), "phi2b is high outside phi2");
    check_rule(9, !(phij === 1'b1 && !(awake && burst_gain == 1)), "phij is high outside a burst in gain 1");
    check_rule(10, !(awake && burst_gain == 2) || (phi1b === phi1 && phi2b === phi2 && phij === 1'b0),
               "a burst in gain 2 breaks phi1b = phi1, phi2b = phi2 or phij low");
    check_rule(11, !(awake && burst_gain == 1) || (phi1b === 1'b0 && phi2b === 1'b0 && phij === 1'b1),
               "a burst in gain 1 breaks phi1b and phi2b low or phij high");
  endfunction

  always @(bias_en or phi1 or phi1e or phi2 or phi1b or phi2b or phij or ready or rst_n) begin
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
      choose_gain();
      vin = input_for(level_index, burst_gain);
      fork
        check_gain_seen(bursts);
        check_restart($realtime, bursts, burst_gain);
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

  // Give the burst the gain that the design takes, and hold it to the setup rule
  // The wake starts where en rises, or where rst_n is released with en high.
  function automatic void choose_gain();
    logic sampled;
    real trigger;
    real changed;
    string side;
    sampled = level_before(GAIN2_INPUT, bias_rise_time - MODE_SAMPLE_NS);
    if (!known(sampled)) fail($sformatf("burst %0d: gain2 is unknown where the design samples it", bursts));
    burst_gain = sampled === 1'b1 ? 2 : 1;
    bursts_in_gain[burst_gain]++;

    trigger = en_rose_awake || en_rise_time > reset_rise_time ? en_rise_time : reset_rise_time;
    if (edges_between(GAIN2_INPUT, trigger - MODE_SETUP_NS, bias_rise_time) == 0) begin
      setup_kept_bursts++;
      if (sampled !== gain2)
        fail($sformatf("burst %0d: the design samples gain2 = %b, although gain2 = %b kept the setup rule", bursts,
                       sampled, gain2));
    end else begin
      window_bursts++;
      changed = last_edge(GAIN2_INPUT, gain2) - trigger;
      side = "after";
      if (changed < 0.0) side = "before";
      $display("burst %0d: gain2 changed %.3f ns %s en, which rose %.3f ns after a rising edge, burst in gain %0d",
               bursts, magnitude(changed), side, en_offset, burst_gain);
    end
  endfunction

  // Read the gain of the burst from its phases
  task automatic check_gain_seen(input int burst);
    #(SETTLE_NS);
    if (phij === 1'b1 && phi2b === 1'b0) burst_gain_seen = 1;
    else if (phij === 1'b0 && phi2b === 1'b1) burst_gain_seen = 2;
    else burst_gain_seen = 0;
    if (burst_gain_seen != burst_gain)
      fail($sformatf("burst %0d starts with phij %b and phi2b %b, expected gain %0d", burst, phij, phi2b, burst_gain));
  endtask

  // Check the bias restart, from the bias_en rise to the first phi1e fall
  task automatic check_restart(input real start, input int burst, input int gain);
    real stop;
    real from;
    string label;
    stop = start + BIAS_CYCLES * PERIOD_NS;
    from = start - PERIOD_NS;
    label = $sformatf("restart of burst %0d", burst);
    if (BIAS_CYCLES * PERIOD_NS < BIAS_RESTART_NS + RESET_SETTLE_NS)
      fail($sformatf("%s: %0d clocks are shorter than the bias restart and reset settling, %.1f ns", label,
                     BIAS_CYCLES, BIAS_RESTART_NS + RESET_SETTLE_NS));
    #(stop - $realtime + SETTLE_NS);
    if (reset_fall_time > start) return;
    expect_edges(label, BIAS, start, from, stop, 1, start, 1'b1, 0.0, 1'b0);
    expect_edges(label, PHI1E, start, from, stop, 2, start, 1'b1, stop, 1'b0);
    if (gain == 2) begin
      expect_pair(label, PHI1, PHI1B, gain, start, from, stop, 1, stop - GAIN2_WAKE_TRACK_NS, 1'b1, 0.0, 1'b0);
      expect_pair(label, PHI2, PHI2B, gain, start, from, stop, 2, start, 1'b1,
                  stop - GAIN2_WAKE_TRACK_NS - PERIOD_NS / 2.0, 1'b0);
    end else begin
      expect_pair(label, PHI1, PHI1B, gain, start, from, stop, 1, start, 1'b1, 0.0, 1'b0);
      expect_pair(label, PHI2, PHI2B, gain, start, from, stop, 0, 0.0, 1'b0, 0.0, 1'b0);
    end
    expect_still(label, READY, start, from, stop);
    if (gain == 1) expect_edges(label, PHIJ, start, from, stop, 1, start, 1'b1, 0.0, 1'b0);
    else expect_still(label, PHIJ, start, from, stop);
  endtask

  // Keep what the model holds at each capture edge and at the end of each hold
  always @(posedge clk) begin
    if (level_before(READY, $realtime) === 1'b1) begin
      captured_value = out;
      captured_time = $realtime;
    end
  end

  // Keep what the model holds as each hold opens
  always @(negedge phi2) begin
    hold_end_value = out;
    hold_end_time = $realtime;
  end

  // Step the held level at the start of every hold
  always @(posedge phi2) begin
    level_index = (level_index + 1) % LEVELS;
    vin = input_for(level_index, burst_gain);
  end

  // Check a sample from the fall of its phi1e
  always @(negedge phi1e) begin
    if (checking && rst_n === 1'b1) begin
      burst_samples++;
      fork
        check_sample($realtime - PHI1E_FALL, bursts, burst_samples, burst_gain, vin);
      join_none
    end
  end

  task automatic check_sample(input real origin, input int burst, input int sample, input int gain,
                              input real sampled);
    string label;
    logic first;
    logic en_at_capture;
    real end_time;
    real from;
    real expected;
    real track_start;
    real hold_end;
    real window_start;
    real window_end;

    // Place the sample's phases, and the window of edges that belong to it
    // In gain 2 the window starts 5 ns early, because the next sample's phi1
    // and phi1e rise at the end of this one.
    label = $sformatf("sample %0d of burst %0d", sample, burst);
    first = sample == 1;
    end_time = origin + PHI2_FALL;
    track_start = origin + (gain == 2 ? GAIN2_PHI1_RISE : PHI1_RISE);
    hold_end = origin + (gain == 2 ? GAIN2_PHI2_FALL : PHI2_FALL);
    window_start = origin + (gain == 2 ? GAIN2_PHI2_FALL - PHI2_FALL : 0.0);
    window_end = window_start + PHI2_FALL;

    // Note en at the capture edge, which decides whether the burst goes on
    // In gain 2 the next sample's reset then closes at 95 ns, inside this window.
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
    from = first ? origin + PHI1E_FALL : window_start;
    expect_still(label, BIAS, origin, from, window_end);
    expect_still(label, PHIJ, origin, from, window_end);
    if (first) begin
      expect_pair(label, PHI1, PHI1B, gain, origin, from, window_end, 1, origin + PHI1_FALL, 1'b0, 0.0, 1'b0);
    end else begin
      expect_pair(label, PHI1, PHI1B, gain, origin, from, window_end, 2, track_start, 1'b1, origin + PHI1_FALL, 1'b0);
    end
    if (gain == 2) begin
      if (first && en_at_capture === 1'b1)
        expect_edges(label, PHI1E, origin, from, window_end, 1, origin + GAIN2_PHI1E_RISE, 1'b1, 0.0, 1'b0);
      else if (first)
        expect_still(label, PHI1E, origin, from, window_end);
      else if (en_at_capture === 1'b1)
        expect_edges(label, PHI1E, origin, from, window_end, 2, origin + PHI1E_FALL, 1'b0, origin + GAIN2_PHI1E_RISE, 1'b1);
      else
        expect_edges(label, PHI1E, origin, from, window_end, 1, origin + PHI1E_FALL, 1'b0, 0.0, 1'b0);
    end else if (first) begin
      expect_still(label, PHI1E, origin, from, window_end);
    end else begin
      expect_edges(label, PHI1E, origin, from, window_end, 2, track_start, 1'b1, origin + PHI1E_FALL, 1'b0);
    end
    expect_pair(label, PHI2, PHI2B, gain, origin, from, window_end, 2, origin + PHI2_RISE, 1'b1, hold_end, 1'b0);
    expect_edges(label, READY, origin, from, window_end, 2, origin + READY_RISE, 1'b1, origin + READY_FALL, 1'b0);

    // Check the model's output at the capture edge against the gain of the burst
    expected = VCM + gain * (sampled - VCM);
    if (!near(captured_time, origin + READY_FALL)) begin
      fail($sformatf("%s: no capture edge at %.3f ns", label, READY_FALL));
    end else if (captured_value != captured_value) begin
      fail($sformatf("%s: out is unknown at the capture edge", label));
    end else if (!near(hold_end_time, hold_end)) begin
      fail($sformatf("%s: the hold does not last until %.3f ns", label, hold_end - origin));
    end else begin
      if (magnitude(captured_value - hold_end_value) > worst_settled_v)
        worst_settled_v = magnitude(captured_value - hold_end_value);
      if (magnitude(captured_value - expected) > worst_held_v[gain])
        worst_held_v[gain] = magnitude(captured_value - expected);
      if (magnitude(captured_value - hold_end_value) > SETTLED_TOLERANCE_V)
        fail($sformatf("%s: out is %.6f V at the capture edge and settles to %.6f V", label, captured_value,
                       hold_end_value));
      if (magnitude(captured_value - expected) > HELD_TOLERANCE_V)
        fail($sformatf("%s: out holds %.6f V for vin = %.6f V in gain %0d, expected %.6f V", label, captured_value,
                       sampled, gain, expected));
    end

    // Close the burst one clock after this hold, or start the next sample
    #(end_time + PERIOD_NS - $realtime + SETTLE_NS);
    if (reset_fall_time > origin) return;
    if (en_at_capture !== 1'b1) begin
      label = $sformatf("close after sample %0d of burst %0d", sample, burst);
      expect_edges(label, BIAS, end_time, window_end, end_time + PERIOD_NS, 1, end_time + PERIOD_NS, 1'b0, 0.0, 1'b0);
      if (gain == 1)
        expect_edges(label, PHIJ, end_time, window_end, end_time + PERIOD_NS, 1, end_time + PERIOD_NS, 1'b0, 0.0, 1'b0);
      else expect_still(label, PHIJ, end_time, window_end, end_time + PERIOD_NS);
      for (int signal = PHI1; signal < OUTPUTS; signal++)
        if (signal != PHIJ) expect_still(label, signal, end_time, window_end, end_time + PERIOD_NS);
    end else begin
      label = $sformatf("sample %0d of burst %0d", sample + 1, burst);
      expect_still(label, BIAS, end_time, window_end, end_time + PERIOD_NS);
      expect_still(label, PHIJ, end_time, window_end, end_time + PERIOD_NS);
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

  // Wait for bias_en to fall and compare the burst's length and gain
  task automatic expect_burst(input int samples, input int gain);
    @(negedge bias_en);
    #(SETTLE_NS);
    if (burst_samples != samples)
      fail($sformatf("%s: the burst held %0d samples, expected %0d", scenario_name, burst_samples, samples));
    if (burst_gain_seen != gain)
      fail($sformatf("%s: the burst ran in gain %0d, expected gain %0d", scenario_name, burst_gain_seen, gain));
    $display("%s: %0d samples in gain %0d", scenario_name, burst_samples, burst_gain_seen);
  endtask

  task automatic expect_quiet(input real duration);
    real start;
    start = $realtime;
    #(duration);
    for (int signal = 0; signal < OUTPUTS; signal++)
      if (edges_between(signal, start, $realtime) != 0)
        fail($sformatf("%s: %s moved in sleep", scenario_name, signal_name(signal)));
    $display("%s: no output moved in %.0f ns", scenario_name, duration);
  endtask

  task automatic assert_reset();
    rst_n = 1'b0;
    #(SETTLE_NS);
    if (bias_en !== 1'b0 || phi1 !== 1'b0 || phi1e !== 1'b0 || phi2 !== 1'b0 || phi1b !== 1'b0 || phi2b !== 1'b0
        || phij !== 1'b0 || ready !== 1'b0)
      fail($sformatf("%s: an output is not low 1 ps after rst_n fell", scenario_name));
    $display("%s: every output low 1 ps after rst_n fell", scenario_name);
  endtask

  // Scenario table
  // Each row names a scenario, then gives its steps in order:
  //   gain2 V, en V     drive the input
  //   clock T           wait for the next rising edge, then T ns
  //   sample N          wait for the Nth next sample, whose start becomes the origin
  //   at T              wait until T ns after the origin
  //   wait T            wait T ns
  //   bias T            wait for bias_en to rise, then T ns
  //   reset, release    assert and release rst_n
  //   expect N gainG    wait for bias_en to fall, and require N samples in gain G
  //   quiet T           require T ns in which no output moves
  // gain2 carries over from one row to the next. A change of gain2 that keeps
  // the setup rule comes at least 30 ns before en rises.
  string scenarios[] = '{
      "burst of eight | clock 0.1; en 1; sample 8; at 60; en 0; expect 8 gain1; quiet 200",
      "burst of eight in gain 2 | gain2 1; wait 40; clock 0.1; en 1; sample 8; at 60; en 0; expect 8 gain2; quiet 200",
      "drop before the capture edge | clock 4.3; en 1; sample 3; at 89.7; en 0; expect 3 gain2; wait 150",
      "drop after the capture edge | gain2 0; wait 40; clock 7.9; en 1; sample 2; at 94.2; en 0; expect 3 gain1; wait 150",
      "drop in the track | clock 2.2; en 1; sample 1; at 112.3; en 0; expect 2 gain1; wait 150",
      {"raise in the closing clock | clock 5.5; en 1; sample 2; at 50; en 0; at 103.1; en 1; expect 2 gain1; ",
       "sample 1; at 70; en 0; expect 1 gain1; wait 150"},
      {"raise after the last capture edge | clock 0.1; en 1; sample 2; at 50; en 0; at 96.4; en 1; expect 2 gain1; ",
       "sample 2; at 45; en 0; expect 2 gain1; wait 150"},
      "pulses between rising edges | clock 1.0; en 1; wait 6.5; en 0; quiet 60; clock 3.0; en 1; wait 5.0; en 0; quiet 60",
      {"pulses across a rising edge in gain 2 | gain2 1; wait 40; clock 6.0; en 1; wait 7.0; en 0; expect 1 gain2; ",
       "wait 150; clock 9.5; en 1; wait 1.0; en 0; expect 1 gain2; wait 150"},
      "shortest latency in gain 2 | clock 9.9; en 1; sample 4; at 45; en 0; expect 4 gain2; wait 150",
      {"low pulse in a hold | gain2 0; wait 40; clock 0.1; en 1; sample 2; at 62; en 0; wait 5; en 1; sample 1; ",
       "at 60; en 0; expect 3 gain1; wait 150"},
      {"low pulse across a capture edge | clock 0.1; en 1; sample 2; at 87.5; en 0; at 93.5; en 1; expect 2 gain1; ",
       "sample 1; at 50; en 0; expect 1 gain1; wait 150"},
      {"reset in a track | clock 0.1; en 1; sample 3; at 117.3; reset; wait 23.4; release; sample 2; at 55; en 0; ",
       "expect 2 gain1; wait 150"},
      {"reset in a hold in gain 2 | gain2 1; wait 40; clock 0.1; en 1; sample 2; at 63.2; reset; wait 12.1; en 0; ",
       "wait 29.6; release; quiet 100"},
      {"reset in the restart in gain 2 | clock 0.1; en 1; bias 33.3; reset; wait 7.7; release; sample 2; at 50; en 0; ",
       "expect 2 gain2; wait 150"},
      {"gain2 cleared 1 ns before en, en 0.1 ns after an edge | clock 9.1; gain2 0; wait 1.0; en 1; sample 2; at 50; ",
       "en 0; expect 2 gain1; wait 150"},
      {"gain2 set 1 ns before en, en 5 ns after an edge | clock 4.0; gain2 1; wait 1.0; en 1; sample 2; at 50; en 0; ",
       "expect 2 gain1; wait 150"},
      "next wake after a late change | clock 0.1; en 1; sample 1; at 50; en 0; expect 1 gain2; wait 150",
      {"gain2 cleared 1 ns after en, en 0.1 ns after an edge | clock 0.1; en 1; wait 1.0; gain2 0; sample 2; at 50; ",
       "en 0; expect 2 gain2; wait 150"},
      {"gain2 set 1 ns after en, en 9.5 ns after an edge | gain2 0; wait 40; clock 9.5; en 1; wait 1.0; gain2 1; ",
       "sample 2; at 50; en 0; expect 2 gain1; wait 150"},
      {"gain2 set exactly 3 clocks before en | gain2 0; wait 40; clock 0.1; gain2 1; wait 30; en 1; sample 1; ",
       "at 50; en 0; expect 1 gain2; wait 150"},
      {"gain2 cleared mid-burst | clock 0.1; en 1; sample 2; at 47; gain2 0; sample 2; at 50; en 0; expect 4 gain2; ",
       "wait 150; clock 0.1; en 1; sample 1; at 50; en 0; expect 1 gain1; wait 150"},
      {"gain2 set in a low pulse of en | clock 0.1; en 1; sample 2; at 62; en 0; gain2 1; wait 5; en 1; sample 1; ",
       "at 60; en 0; expect 3 gain1; wait 150; clock 0.1; en 1; sample 1; at 50; en 0; expect 1 gain2; wait 150"},
      {"gain2 cleared mid-burst, en raised in the closing clock | clock 0.1; en 1; sample 1; at 50; gain2 0; ",
       "sample 1; at 50; en 0; at 103.1; en 1; expect 2 gain2; sample 1; at 70; en 0; expect 1 gain1; wait 150"},
      {"gain2 set in reset with en held | clock 0.1; en 1; sample 1; at 60; reset; gain2 1; wait 45; release; ",
       "sample 1; at 50; en 0; expect 1 gain2; wait 150"},
      "long burst in gain 2 | clock 0.1; en 1; sample 12; at 75; en 0; expect 12 gain2; quiet 200",
      "long burst | gain2 0; wait 40; clock 0.1; en 1; sample 12; at 75; en 0; expect 12 gain1; quiet 200"
  };

  // Remove the spaces around a piece of a row
  function automatic string trim(input string text);
    int first;
    int last;
    first = 0;
    last = text.len() - 1;
    while (first <= last && text[first] == " ") first++;
    while (last >= first && text[last] == " ") last--;
    if (first > last) return "";
    return text.substr(first, last);
  endfunction

  task automatic run_step(input string step);
    string word;
    real value;
    int fields;
    int count;
    int gain;

    fields = $sscanf(step, "%s %f", word, value);
    if (word == "expect") begin
      if ($sscanf(step, "%s %d gain%d", word, count, gain) != 3) fail($sformatf("%s: cannot read the step '%s'", scenario_name, step));
      else expect_burst(count, gain);
    end else if (fields == 1 && word == "reset") begin
      assert_reset();
    end else if (fields == 1 && word == "release") begin
      rst_n = 1'b1;
    end else if (fields != 2) begin
      fail($sformatf("%s: cannot read the step '%s'", scenario_name, step));
    end else if (word == "gain2") begin
      gain2 = value != 0.0;
    end else if (word == "en") begin
      en = value != 0.0;
    end else if (word == "clock") begin
      @(posedge clk);
      #(value);
    end else if (word == "sample") begin
      for (int index = 0; index < value; index++) next_sample(origin);
    end else if (word == "at") begin
      run_to(origin + value);
    end else if (word == "wait") begin
      #(value);
    end else if (word == "bias") begin
      @(posedge bias_en);
      #(value);
    end else if (word == "quiet") begin
      expect_quiet(value);
    end else begin
      fail($sformatf("%s: unknown step '%s'", scenario_name, step));
    end
  endtask

  // Run every row of the table
  task automatic run_scenarios();
    string row;
    int bar;
    int start;
    foreach (scenarios[number]) begin
      row = scenarios[number];
      bar = -1;
      for (int index = 0; index < row.len() && bar < 0; index++) if (row[index] == "|") bar = index;
      if (bar < 1) begin
        fail($sformatf("scenario row %0d has no name", number));
        continue;
      end
      scenario_name = trim(row.substr(0, bar - 1));
      $display("== %s at %.3f ns", scenario_name, $realtime);
      start = bar + 1;
      for (int index = bar + 1; index <= row.len(); index++) begin
        if (index == row.len() || row[index] == ";") begin
          if (index > start) run_step(trim(row.substr(start, index - 1)));
          start = index + 1;
        end
      end
    end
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
    for (int signal = 0; signal < SIGNALS; signal++) edge_count[signal] = 0;
    for (int gain = 0; gain < 3; gain++) begin
      bursts_in_gain[gain] = 0;
      worst_held_v[gain] = 0.0;
    end
    // Assert reset by an edge, so the falling-edge flops clear too
    #1.0 rst_n = 1'b0;
    gain2 = 1'b0;
    #4.05 rst_n = 1'b1;
    #40;
    run_scenarios();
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
    if (bursts_in_gain[1] == 0 || bursts_in_gain[2] == 0) fail("a gain has no burst");
    $display("bursts: %0d (%0d in gain 1, %0d in gain 2), samples checked: %0d, samples cut by reset: %0d", bursts,
             bursts_in_gain[1], bursts_in_gain[2], samples_checked, samples_cut);
    $display("bursts that kept the setup rule of gain2: %0d, bursts with gain2 changed in its window: %0d",
             setup_kept_bursts, window_bursts);
    $display("shortest wake to the first ready: %.3f ns", shortest_wake_ns);
    $display("largest move of out after its capture edge: %.4f mV", worst_settled_v * 1e3);
    $display("largest held error against vcm + G*(vin - vcm): %.4f mV in gain 1, %.4f mV in gain 2",
             worst_held_v[1] * 1e3, worst_held_v[2] * 1e3);
    $display("failures = %0d", failures);
    $finish;
  endtask

endmodule
