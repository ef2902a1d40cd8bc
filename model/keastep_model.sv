// Keastep real-number model
//
// The held output follows the charge equation of the non-flip-around network
// with the loop's finite gain,
//
//   out = vcm + vos + r + cs/(cf + cxo) * (vp_ref - vp) * (1 - 1/(A*beta))
//
// where vp is the input plate (vin in phi1, vcm in phi2, held in between),
// vp_ref is its value when phi1e opens, r is what the reset left unsettled,
// and A is the OTA's chord gain from vcm to the held level. out moves towards
// that value through the loop of crossover 2*pi*gbw*beta (hold) or 2*pi*gbw
// (reset) and the mirror pole p2. After en, the bias restarts as
// 1 - exp(-t/tau_wake), and out is unknown (NaN, the real counterpart of X)
// until it is within 1 % of its final value. A sample whose reset ends in that
// time stays unknown until the next reset.
//
// Every parameter comes from a file named by +keastep_params=FILE, written by
// model/calibrate.py from block runs at one corner. The file holds cs, cf, cxo
// (F), beta, gbw and p2 (Hz), vos (V), tau_wake (s) and at least two lines
// "gain LEVEL A".
//
// What the model leaves out:
// - Noise. The held output carries no kT/C, OTA or reset noise.
// - The pedestal's input dependence. The reset gate's charge is taken as the
//   part of vos found at vin = vcm, whatever the input.
// - Slew. The loop is linear, so a full-scale step settles about 3 ns sooner
//   than on the transistors.
// - The reset level. out in reset sits at vcm + vos, pedestal included, which
//   the transistors only show after phi1e opens.
// - The phi1 gate's tracking. vp follows vin at once, with no Ron*Cs lag.
// - Supply and temperature. They act only through the corner's parameters.
// - Mismatch. The parameters are those of one run, with no spread.
// - Sleep leakage. In sleep out is clamped to vcm and no charge drifts.

`timescale 1ns / 1ps

module keastep_model (
    input  real  vin,
    input  real  vcm,
    output real  out,
    input  logic en,
    input  logic phi1,
    input  logic phi1e,
    input  logic phi2
);

  localparam real STEP_NS = 0.01;
  localparam real PI = 3.141592653589793;
  localparam real RESTART_BAND = 0.01;
  localparam int MAX_LEVELS = 32;

  // Parameters read from the file
  real cs;
  real cf;
  real cxo;
  real beta;
  real gbw;
  real p2;
  real vos;
  real tau_wake;
  real gain_level[MAX_LEVELS];
  real gain_value[MAX_LEVELS];
  int  gain_count;

  // State
  real y;
  real slope;
  real vp;
  real vp_ref;
  real residue;
  real enabled_at;
  logic biased;
  logic charge_valid;
  logic awake;
  real unknown;

  // Read the parameter file
  function automatic void read_parameters(input string path);
    int file;
    int fields;
    int found;
    string line;
    string name;
    real first;
    real second;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "keastep_model: cannot open %s", path);
    found = 0;
    gain_count = 0;
    while ($fgets(line, file) != 0) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      fields = $sscanf(line, "%s %f %f", name, first, second);
      if (name == "gain") begin
        if (fields != 3) $fatal(1, "keastep_model: %s: a gain line needs a level and a value: %s", path, line);
        if (gain_count == MAX_LEVELS) $fatal(1, "keastep_model: %s: more than %0d gain levels", path, MAX_LEVELS);
        gain_level[gain_count] = first;
        gain_value[gain_count] = second;
        gain_count++;
        continue;
      end
      if (fields != 2) $fatal(1, "keastep_model: %s: cannot read the line: %s", path, line);
      if (name == "cs") begin cs = first; found |= 1; end
      else if (name == "cf") begin cf = first; found |= 2; end
      else if (name == "cxo") begin cxo = first; found |= 4; end
      else if (name == "beta") begin beta = first; found |= 8; end
      else if (name == "gbw") begin gbw = first; found |= 16; end
      else if (name == "p2") begin p2 = first; found |= 32; end
      else if (name == "vos") begin vos = first; found |= 64; end
      else if (name == "tau_wake") begin tau_wake = first; found |= 128; end
      else $fatal(1, "keastep_model: %s: unknown parameter %s", path, name);
    end
    $fclose(file);
    if (found != 255) $fatal(1, "keastep_model: %s lacks a parameter (found mask %0d of 255)", path, found);
    if (gain_count < 2) $fatal(1, "keastep_model: %s needs at least two gain levels", path);
    for (int index = 1; index < gain_count; index++)
      if (gain_level[index] <= gain_level[index-1])
        $fatal(1, "keastep_model: %s: gain levels must rise", path);
    if (cs <= 0 || cf <= 0 || beta <= 0 || beta > 1 || gbw <= 0 || p2 <= 0 || tau_wake <= 0)
      $fatal(1, "keastep_model: %s holds a parameter out of range", path);
  endfunction

  // Interpolate the chord gain at a held level, flat beyond the table
  function automatic real chord_gain(input real level);
    if (level <= gain_level[0]) return gain_value[0];
    for (int index = 1; index < gain_count; index++)
      if (level <= gain_level[index])
        return gain_value[index-1] + (gain_value[index] - gain_value[index-1])
             * (level - gain_level[index-1]) / (gain_level[index] - gain_level[index-1]);
    return gain_value[gain_count-1];
  endfunction

  // Held level that the charge on x gives
  function automatic real held_level();
    real ideal;
    ideal = vcm + vos + residue + cs / (cf + cxo) * (vp_ref - vp);
    return vcm + vos + residue + cs / (cf + cxo) * (vp_ref - vp) * (1.0 - 1.0 / (chord_gain(ideal) * beta));
  endfunction

  initial begin
    string path;
    if (!$value$plusargs("keastep_params=%s", path)) $fatal(1, "keastep_model: no +keastep_params=FILE");
    read_parameters(path);
    unknown = 0.0;
    unknown = unknown / unknown;
    y = 0.0;
    slope = 0.0;
    vp = 0.0;
    vp_ref = 0.0;
    residue = 0.0;
    enabled_at = 0.0;
    biased = 1'b0;
    charge_valid = 1'b0;
    awake = 1'b0;
    out = unknown;
  end

  // Start the bias restart
  always @(posedge en) enabled_at = $realtime;

  // Freeze the charge on x when the reset opens
  always @(negedge phi1e) begin
    if (awake) begin
      residue = y - (vcm + vos);
      vp_ref = vp;
      charge_valid = biased;
    end
  end

  // Step the loop
  always #(STEP_NS) begin
    real bias;
    real crossover;
    real target;
    real step;

    step = STEP_NS * 1e-9;
    awake = en === 1'b1;
    if (!awake) begin
      y = vcm;
      slope = 0.0;
      vp = vcm;
      residue = 0.0;
      biased = 1'b0;
      charge_valid = 1'b0;
      out = (en === 1'b0) ? vcm : unknown;
    end else begin
      bias = 1.0 - $exp(-($realtime - enabled_at) * 1e-9 / tau_wake);
      biased = bias >= 1.0 - RESTART_BAND;

      // Drive the input plate
      if (phi1 === 1'b1 && phi2 === 1'b1) vp = unknown;
      else if (phi1 === 1'b1) vp = vin;
      else if (phi2 === 1'b1) vp = vcm;

      // Choose the loop of the phase
      if (phi1e === 1'b1) begin
        target = vcm + vos;
        crossover = 2.0 * PI * gbw * bias;
      end else begin
        target = held_level();
        crossover = 2.0 * PI * gbw * beta * bias;
      end

      // Integrate the two-pole loop
      slope = slope + step * (crossover * 2.0 * PI * p2 * (target - y) - 2.0 * PI * p2 * slope);
      y = y + step * slope;

      if (!biased || (phi1e !== 1'b1 && !charge_valid) || y != y) out = unknown;
      else out = y;
    end
  end

endmodule
