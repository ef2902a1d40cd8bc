// Keastep model burst

`timescale 1ns / 1ps

module keastep_burst_tb #(
    parameter int BIAS_CYCLES = 8
);

  localparam int MAX_POINTS = 4096;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic gain2 = 1'b0;
  logic bias_en;
  logic phi1;
  logic phi1e;
  logic phi2;
  logic phi1b;
  logic phi2b;
  logic phij;
  logic ready;
  real vin = 0.0;
  real vcm = 0.9;
  real out;

  real point_time[MAX_POINTS];
  real point_vin[MAX_POINTS];
  int point_count;
  real enable_rise;
  real enable_fall;
  real stop;
  int samples;
  int trace;

  keastep_seq #(
      .BIAS_CYCLES(BIAS_CYCLES)
  ) sequencer (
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

  keastep_model dut (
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

  // Read the stimulus
  // Lines are "enable RISE_NS FALL_NS", "stop NS", "vin NS VOLTS" and an
  // optional "gain2 0" or "gain2 1", with vin points in time order and vin
  // linear between them. gain2 is held from time zero, so the first burst
  // keeps the setup rule.
  initial begin
    string path;
    string line;
    string name;
    int file;
    int fields;
    real first;
    real second;

    if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "keastep_burst_tb: no +stimulus=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "keastep_burst_tb: cannot open %s", path);
    point_count = 0;
    enable_rise = -1.0;
    stop = -1.0;
    while ($fgets(line, file) != 0) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      fields = $sscanf(line, "%s %f %f", name, first, second);
      if (name == "vin" && fields == 3) begin
        if (point_count == MAX_POINTS) $fatal(1, "keastep_burst_tb: more than %0d vin points", MAX_POINTS);
        if (point_count > 0 && first < point_time[point_count-1]) $fatal(1, "keastep_burst_tb: vin points out of order");
        point_time[point_count] = first;
        point_vin[point_count] = second;
        point_count++;
      end else if (name == "enable" && fields == 3) begin
        enable_rise = first;
        enable_fall = second;
      end else if (name == "stop" && fields == 2) begin
        stop = first;
      end else if (name == "gain2" && fields == 2 && (first == 0.0 || first == 1.0)) begin
        gain2 = first == 1.0;
      end else begin
        $fatal(1, "keastep_burst_tb: cannot read the line: %s", line);
      end
    end
    $fclose(file);
    if (point_count == 0 || enable_rise < 0 || stop < 0) $fatal(1, "keastep_burst_tb: %s lacks vin, enable or stop", path);
  end

  // Drive the clock, reset and enable as the transistor bench does
  initial begin
    #2.55;
    forever begin
      clk = 1'b1;
      #5;
      clk = 1'b0;
      #5;
    end
  end

  initial begin
    #5.05 rst_n = 1'b1;
  end

  initial begin
    #0.001;
    #(enable_rise - 0.001) en = 1'b1;
    if (enable_fall > enable_rise) #(enable_fall - enable_rise) en = 1'b0;
  end

  // Follow the input points
  always #0.1 begin
    int index;
    index = 0;
    while (index + 1 < point_count && point_time[index+1] <= $realtime) index++;
    if ($realtime <= point_time[0] || index + 1 >= point_count) vin = point_vin[index];
    else vin = point_vin[index] + (point_vin[index+1] - point_vin[index])
             * ($realtime - point_time[index]) / (point_time[index+1] - point_time[index]);
  end

  // Print every held sample at the edge that ends its strobe
  initial samples = 0;
  always @(posedge clk) begin
    if (ready === 1'b1) begin
      samples++;
      $display("sample %0d %.3f %.9f", samples, $realtime, out);
    end
  end

  // Write out every nanosecond for plots
  initial begin
    string path;
    trace = 0;
    if ($value$plusargs("trace=%s", path)) begin
      trace = $fopen(path, "w");
      if (trace == 0) $fatal(1, "keastep_burst_tb: cannot open %s", path);
      $fdisplay(trace, "time vin out en phi1 phi1e phi2 ready phi1b phi2b phij");
    end
  end

  always #1 begin
    if (trace != 0)
      $fdisplay(trace, "%.3e %.9f %.9f %0d %0d %0d %0d %0d %0d %0d %0d", $realtime * 1e-9, vin, out, bias_en, phi1, phi1e,
                phi2, ready, phi1b, phi2b, phij);
  end

  initial begin
    #0.002;
    #(stop - 0.002);
    $display("samples %0d", samples);
    if (trace != 0) $fclose(trace);
    $finish;
  end

endmodule
