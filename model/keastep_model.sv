// Keastep real-number model
//
// The held output follows the charge equation of the non-flip-around network
// with the loop's finite gain,
//
//   out = vcm + vos + r + (cs*(vp_ref - vp) + cs2*(vp2_ref - vp2))/(cf + cxo)
//                       * (1 - 1/(A*beta))
//
// where vp and vp2 are the input plates of Cs and Cs2, vp_ref and vp2_ref are
// their values when phi1e opens, r is what the reset left unsettled, and A is
// the OTA's chord gain from vcm to the held level. vp tracks vin in phi1 and
// sits at vcm in phi2, and vp2 does the same in phi1b and phi2b. While phij
// is closed, both plates of Cs2 sit on x, so vp2 stays at vcm and Cs2 holds
// no charge. out moves towards the held level through the loop of crossover
// 2*pi*gbw*beta (hold) or 2*pi*gbw (reset) and the mirror pole p2. After en,
// the bias restarts as 1 - exp(-t/tau_wake), and out is unknown (NaN, the
// real counterpart of X) until it is within 1 % of its final value. A sample
// whose reset ends in that time stays unknown until the next reset.
//
// The loop figures come in two sets. While phij is closed (gain 1) the model
// takes beta, gbw, p2, vos and the "gain" table, and while it is open (gain 2)
// beta_gain2, gbw_gain2, p2_gain2, vos_gain2 and the "gain_gain2" table.
//
// Every parameter comes from a file named by +keastep_params=FILE, written by
// model/calibrate.py from block runs at one corner. The file holds cs, cs2, cf,
// cxo (F), beta, beta_gain2, gbw, gbw_gain2, p2 and p2_gain2 (Hz), vos and
// vos_gain2 (V) and tau_wake (s), and at least two lines each of "gain LEVEL A"
// and "gain_gain2 LEVEL A", and of "track LEVEL TAU" and "track_gain2 LEVEL
// TAU" (s). A plate tracks vin with the time constant of the table at the
// level of vin: Cs alone in gain 1, and Cs and Cs2 together in gain 2, where
// vin charges both through one source. The gates' Ron varies over the input
// range, so the residue that a sample keeps is not in proportion to vin - vcm.
//
// What the model leaves out:
// - Noise. The held output carries no kT/C, OTA or reset noise.
// - The pedestal's input dependence. The reset gate's charge is taken as the
//   part of vos found at vin = vcm, whatever the input.
// - Slew. The loop is linear, so a full-scale step settles about 3 ns sooner
//   than on the transistors.
// - The reset level. out in reset sits at vcm + vos, pedestal included, which
//   the transistors only show after phi1e opens.
// - The tracking's shape. A plate moves towards vin on one exponential, whose
//   time constant the tables give at the level of vin, and the tables come
//   from the residue where the reset opens.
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
    input  logic phi2,
    input  logic phi1b,
    input  logic phi2b,
    input  logic phij
);

  localparam real STEP_NS = 0.01;
  localparam real PI = 3.141592653589793;
  localparam real RESTART_BAND = 0.01;
  localparam int MAX_LEVELS = 32;
  localparam int GAIN1 = 0;
  localparam int GAIN2 = 1;
  localparam int PARAMETERS = 13;
  localparam int TRACK1 = 2;
  localparam int TRACK2 = 3;

  // Names of the parameter file
  string names[] = '{
      "cs", "cs2", "cf", "cxo", "beta", "beta_gain2", "gbw", "gbw_gain2", "p2", "p2_gain2", "vos", "vos_gain2",
      "tau_wake"
  };
  string table_names[] = '{"gain", "gain_gain2", "track", "track_gain2"};

  // Parameters read from the file
  real cs;
  real cs2;
  real cf;
  real cxo;
  real beta[2];
  real gbw[2];
  real p2[2];
  real vos[2];
  real tau_wake;
  real gain_level[4][MAX_LEVELS];
  real gain_value[4][MAX_LEVELS];
  int  gain_count[4];

  // State
  int  mode;
  real y;
  real slope;
  real vp;
  real vp_ref;
  real vp2;
  real vp2_ref;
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
    int index;
    int curve;
    string line;
    string name;
    real first;
    real second;
    real value[PARAMETERS];
    logic found[PARAMETERS];

    for (int number = 0; number < PARAMETERS; number++) found[number] = 1'b0;
    for (int number = 0; number < table_names.size(); number++) gain_count[number] = 0;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "keastep_model: cannot open %s", path);
    while ($fgets(line, file) != 0) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      fields = $sscanf(line, "%s %f %f", name, first, second);

      // Add a point to a gain table
      curve = -1;
      for (int number = 0; number < table_names.size(); number++) if (name == table_names[number]) curve = number;
      if (curve >= 0) begin
        if (fields != 3) $fatal(1, "keastep_model: %s: a table line needs a level and a value: %s", path, line);
        if (gain_count[curve] == MAX_LEVELS)
          $fatal(1, "keastep_model: %s: more than %0d %s levels", path, MAX_LEVELS, name);
        gain_level[curve][gain_count[curve]] = first;
        gain_value[curve][gain_count[curve]] = second;
        gain_count[curve]++;
        continue;
      end

      // Store a named value
      index = -1;
      for (int number = 0; number < names.size(); number++) if (name == names[number]) index = number;
      if (index < 0) $fatal(1, "keastep_model: %s: unknown parameter %s", path, name);
      if (fields != 2) $fatal(1, "keastep_model: %s: cannot read the line: %s", path, line);
      if (found[index]) $fatal(1, "keastep_model: %s gives %s twice", path, name);
      value[index] = first;
      found[index] = 1'b1;
    end
    $fclose(file);

    // Require every parameter and both tables
    for (int number = 0; number < names.size(); number++)
      if (!found[number]) $fatal(1, "keastep_model: %s lacks the parameter %s", path, names[number]);
    for (int number = 0; number < table_names.size(); number++) begin
      if (gain_count[number] < 2) $fatal(1, "keastep_model: %s needs at least two %s levels", path, table_names[number]);
      for (int point = 1; point < gain_count[number]; point++)
        if (gain_level[number][point] <= gain_level[number][point-1])
          $fatal(1, "keastep_model: %s: %s levels must rise", path, table_names[number]);
    end

    cs              = value[0];
    cs2             = value[1];
    cf              = value[2];
    cxo             = value[3];
    beta[GAIN1]     = value[4];
    beta[GAIN2]     = value[5];
    gbw[GAIN1]      = value[6];
    gbw[GAIN2]      = value[7];
    p2[GAIN1]       = value[8];
    p2[GAIN2]       = value[9];
    vos[GAIN1]      = value[10];
    vos[GAIN2]      = value[11];
    tau_wake        = value[12];
    if (cs <= 0 || cs2 <= 0 || cf <= 0 || tau_wake <= 0)
      $fatal(1, "keastep_model: %s holds a parameter out of range", path);
    for (int number = TRACK1; number <= TRACK2; number++)
      for (int point = 0; point < gain_count[number]; point++)
        if (!(gain_value[number][point] > 0))
          $fatal(1, "keastep_model: %s: a %s time constant is not positive", path, table_names[number]);
    for (int number = GAIN1; number <= GAIN2; number++)
      if (beta[number] <= 0 || beta[number] > 1 || gbw[number] <= 0 || p2[number] <= 0)
        $fatal(1, "keastep_model: %s holds a loop figure out of range", path);
  endfunction

  // Interpolate a table at a level, flat beyond its ends
  // The chord gain is read at the held level, the tracking constant at vin.
  function automatic real table_value(input int curve, input real level);
    if (level <= gain_level[curve][0]) return gain_value[curve][0];
    for (int index = 1; index < gain_count[curve]; index++)
      if (level <= gain_level[curve][index])
        return gain_value[curve][index-1] + (gain_value[curve][index] - gain_value[curve][index-1])
             * (level - gain_level[curve][index-1]) / (gain_level[curve][index] - gain_level[curve][index-1]);
    return gain_value[curve][gain_count[curve]-1];
  endfunction

  // Held level that the charge on x gives
  function automatic real held_level();
    real moved;
    real ideal;
    moved = (cs * (vp_ref - vp) + cs2 * (vp2_ref - vp2)) / (cf + cxo);
    ideal = vcm + vos[mode] + residue + moved;
    return vcm + vos[mode] + residue + moved * (1.0 - 1.0 / (table_value(mode, ideal) * beta[mode]));
  endfunction

  initial begin
    string path;
    if (!$value$plusargs("keastep_params=%s", path)) $fatal(1, "keastep_model: no +keastep_params=FILE");
    read_parameters(path);
    unknown = 0.0;
    unknown = unknown / unknown;
    mode = GAIN1;
    y = 0.0;
    slope = 0.0;
    vp = 0.0;
    vp_ref = 0.0;
    vp2 = 0.0;
    vp2_ref = 0.0;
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
      residue = y - (vcm + vos[mode]);
      vp_ref = vp;
      vp2_ref = vp2;
      charge_valid = biased;
    end
  end

  // Step the loop
  always #(STEP_NS) begin
    real bias;
    real crossover;
    real target;
    real share;
    real step;
    int p2_gates;

    step = STEP_NS * 1e-9;
    awake = en === 1'b1;
    if (!awake) begin
      y = vcm;
      slope = 0.0;
      vp = vcm;
      vp2 = vcm;
      residue = 0.0;
      biased = 1'b0;
      charge_valid = 1'b0;
      out = (en === 1'b0) ? vcm : unknown;
    end else begin
      bias = 1.0 - $exp(-($realtime - enabled_at) * 1e-9 / tau_wake);
      biased = bias >= 1.0 - RESTART_BAND;
      mode = phij === 1'b1 ? GAIN1 : GAIN2;

      // Drive the input plates
      // vin charges both capacitors through one source while phi1 and phi1b
      // are closed together, so both plates then track more slowly. A plate
      // whose gates short vin to vcm or to x stays unknown until sleep.
      share = 1.0 - $exp(-step / table_value((phi1 === 1'b1 && phi1b === 1'b1) ? TRACK2 : TRACK1, vin));
      if (phi1 === 1'b1 && phi2 === 1'b1) vp = unknown;
      else if (phi1 === 1'b1) vp = vp + share * (vin - vp);
      else if (phi2 === 1'b1) vp = vcm;

      p2_gates = int'(phi1b === 1'b1) + int'(phi2b === 1'b1) + int'(phij === 1'b1);
      if (p2_gates > 1) vp2 = unknown;
      else if (phij === 1'b1) vp2 = vcm;
      else if (phi1b === 1'b1) vp2 = vp2 + share * (vin - vp2);
      else if (phi2b === 1'b1) vp2 = vcm;

      // Choose the loop of the phase
      if (phi1e === 1'b1) begin
        target = vcm + vos[mode];
        crossover = 2.0 * PI * gbw[mode] * bias;
      end else begin
        target = held_level();
        crossover = 2.0 * PI * gbw[mode] * beta[mode] * bias;
      end

      // Integrate the two-pole loop
      slope = slope + step * (crossover * 2.0 * PI * p2[mode] * (target - y) - 2.0 * PI * p2[mode] * slope);
      y = y + step * slope;

      if (!biased || (phi1e !== 1'b1 && !charge_valid) || y != y) out = unknown;
      else out = y;
    end
  end

endmodule
