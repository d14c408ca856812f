// Ullsift behavioural model

`timescale 1ns / 1ps

module ullsift_model #(
  parameter string PARAM_FILE = ""
) (
  input  logic       clk,
  input  logic       rst,
  input  logic [5:0] trim,
  input  real        vin,
  output real        vout
);

  localparam real PI = 3.14159265358979323846;

  // unit capacitors
  int  c1, c2, c3;
  real cp;

  // OTA
  real gain, gbw, sr, vsat, vos, trim_step;

  // phase 2 width in seconds
  real t2;

  // charge on the summing node held by C2 and Cp during phase 1
  real q_node;
  real held;

  // read parameters
  function automatic real parse_real(string name, string text);
    real value;
    string rest;
    if ($sscanf(text, "%f%s", value, rest) != 1)
      $fatal(1, "ullsift_model: value '%s' of parameter '%s' does not parse as a number", text, name);
    return value;
  endfunction

  function automatic int parse_units(string name, string text);
    int value;
    string rest;
    if ($sscanf(text, "%d%s", value, rest) != 1 || value <= 0)
      $fatal(1, "ullsift_model: value '%s' of parameter '%s' is not a positive integer unit count", text, name);
    return value;
  endfunction

  task automatic load_parameters();
    string path, line, name, text, extra;
    int fd, fields, index;
    bit [10:0] seen;
    string names [11] = '{"c1", "c2", "c3", "cp", "gain", "gbw", "sr", "t2", "vos", "vsat", "trim_step"};

    path = PARAM_FILE;
    void'($value$plusargs("params=%s", path));
    if (path == "")
      $fatal(1, "ullsift_model: no parameter file given (+params=FILE)");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "ullsift_model: cannot open parameter file '%s'", path);

    while ($fgets(line, fd)) begin
      fields = $sscanf(line, "%s %s %s", name, text, extra);
      if (fields <= 0 || name.substr(0, 0) == "#")
        continue;
      if (fields != 2)
        $fatal(1, "ullsift_model: line '%s' in '%s' is not a 'name value' pair", line, path);
      // Look the name up by index because Icarus 13 mis-elaborates a case on a string.
      index = -1;
      foreach (names[i])
        if (names[i] == name)
          index = i;
      if (index < 0)
        $fatal(1, "ullsift_model: unknown parameter '%s' in '%s'", name, path);
      if (seen[index])
        $fatal(1, "ullsift_model: parameter '%s' is given twice in '%s'", name, path);
      seen[index] = 1'b1;
      case (index)
        0:  c1 = parse_units(name, text);
        1:  c2 = parse_units(name, text);
        2:  c3 = parse_units(name, text);
        3:  cp = parse_real(name, text);
        4:  gain = parse_real(name, text);
        5:  gbw = parse_real(name, text);
        6:  sr = parse_real(name, text);
        7:  t2 = parse_real(name, text);
        8:  vos = parse_real(name, text);
        9:  vsat = parse_real(name, text);
        10: trim_step = parse_real(name, text);
      endcase
    end
    $fclose(fd);

    foreach (names[i])
      if (!seen[i])
        $fatal(1, "ullsift_model: parameter '%s' is missing from '%s'", names[i], path);

    // check ranges
    if (cp < 0.0 || gain <= 0.0 || gbw <= 0.0 || sr <= 0.0 || t2 <= 0.0 || vsat <= 0.0)
      $fatal(1, "ullsift_model: cp must be non-negative and gain, gbw, sr, t2, vsat positive in '%s'", path);
  endtask

  // OTA static curve
  function automatic real ota_static(real verr);
    return vsat * $tanh(gain * verr / vsat);
  endfunction

  function automatic real trim_correction(logic [5:0] code);
    return trim_step * (real'(code) - 31.5);
  endfunction

  // Solve the end-of-phase-2 static point
  // The summing node obeys ctotal * vx - cfb * v = charge and the OTA sets
  // v = ota_static(voffset - vx). Newton is kept inside a bracket because the
  // tanh curve makes plain Newton overshoot when the OTA is driven into saturation.
  function automatic real solve_static(real charge, real voffset);
    real ctotal, cfb, beta, lo, hi, v, vx, u, g, slope, step;
    ctotal = c1 + c2 + c3 + cp;
    cfb = c2 + c3;
    beta = cfb / ctotal;
    lo = -vsat;
    hi = vsat;

    // start from the linear solution
    v = gain * (voffset - charge / ctotal) / (1.0 + gain * beta);
    if (v <= lo || v >= hi)
      v = 0.0;

    for (int i = 0; i < 200; i++) begin
      vx = (charge + cfb * v) / ctotal;
      u = gain * (voffset - vx) / vsat;
      g = v - vsat * $tanh(u);
      if (g > 0.0)
        hi = v;
      else
        lo = v;
      slope = 1.0 + gain * beta * (1.0 - $tanh(u) ** 2);
      step = g / slope;
      if (v - step <= lo || v - step >= hi)
        step = v - 0.5 * (lo + hi);
      v = v - step;
      if ((step < 0.0 ? -step : step) <= 1e-15 * (1.0 + (v < 0.0 ? -v : v)))
        break;
    end
    return v;
  endfunction

  // Settle from start toward target within t2
  function automatic real settle(real start, real target);
    real beta, tau, distance, direction, slew_time;
    beta = (c2 + c3) / (c1 + c2 + c3 + cp);
    tau = 1.0 / (2.0 * PI * beta * gbw);
    distance = target - start;
    direction = distance < 0.0 ? -1.0 : 1.0;
    distance = direction * distance;

    if (distance <= sr * tau)
      return target - direction * distance * $exp(-t2 / tau);

    slew_time = (distance - sr * tau) / sr;
    if (slew_time >= t2)
      return start + direction * sr * t2;
    return target - direction * sr * tau * $exp(-(t2 - slew_time) / tau);
  endfunction

  initial begin
    load_parameters();
    q_node = 0.0;
    held = 0.0;
    vout = 0.0;
  end

  // Phase 2 update
  // C1 left its node-side plate at common mode in phase 1, so it brings -c1 * vin
  // onto the summing node. C3 arrives empty.
  always @(posedge clk) begin
    real voffset, charge, settled, vx;
    voffset = vos + trim_correction(trim);
    if (rst) begin
      q_node = 0.0;
      held = ota_static(voffset);
    end else begin
      charge = q_node - c1 * vin;
      settled = settle(held, solve_static(charge, voffset));
      vx = (charge + (c2 + c3) * settled) / (c1 + c2 + c3 + cp);
      q_node = c2 * (vx - settled) + cp * vx;
      held = settled;
    end
  end

  // hold through phase 1
  always @(negedge clk)
    vout = held;

endmodule


module ullsift_model_tb;

  localparam real PERIOD = 100.0;
  localparam real PI = 3.14159265358979323846;

  logic       clk = 1'b0;
  logic       rst = 1'b0;
  logic [5:0] trim = 6'd32;
  real        vin = 0.0;
  real        vout;

  string stimulus = "dc", out_path = "";
  real   level = 0.0, amplitude = 0.0, frequency = 0.0;
  int    cycles = 200, reset_cycles = 0, code = 32;
  int    fd;

  ullsift_model dut (.clk, .rst, .trim, .vin, .vout);

  always #(PERIOD / 2.0) clk = ~clk;

  // Stimulus value for the C1 sampling instant at the end of this phase 1
  function automatic real stimulus_at(real t_seconds);
    if (stimulus == "sine")
      return level + amplitude * $sin(2.0 * PI * frequency * t_seconds);
    return level;
  endfunction

  initial begin
    real t_sample, t_valid;

    // read plusargs
    void'($value$plusargs("stim=%s", stimulus));
    void'($value$plusargs("level=%f", level));
    void'($value$plusargs("amp=%f", amplitude));
    void'($value$plusargs("freq=%f", frequency));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("rst_cycles=%d", reset_cycles));
    void'($value$plusargs("trim=%d", code));
    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "ullsift_model_tb: no output file given (+out=FILE)");
    if (stimulus != "dc" && stimulus != "sine")
      $fatal(1, "ullsift_model_tb: unknown stimulus '%s' (dc or sine)", stimulus);
    trim = code[5:0];

    fd = $fopen(out_path, "w");
    if (fd == 0)
      $fatal(1, "ullsift_model_tb: cannot open output file '%s'", out_path);
    $fdisplay(fd, "# cycle rst t_sample vin t_valid vout");
    $display("ullsift_model_tb: %s stimulus, %0d cycles, writing %s", stimulus, cycles, out_path);

    for (int k = 0; k < cycles; k++) begin
      // mid phase 1
      rst = (k < reset_cycles);
      #(PERIOD / 4.0);
      t_sample = ($realtime + PERIOD / 4.0) * 1e-9;
      vin = stimulus_at(t_sample);

      // end of phase 1
      #(PERIOD / 4.0 - 1.0);
      t_valid = k * PERIOD * 1e-9;
      $fdisplay(fd, "%0d %0d %.17e %.17e %.17e %.17e", k, rst, t_sample, vin, t_valid, vout);
      #(PERIOD / 2.0 + 1.0);
    end

    $fclose(fd);
    $finish;
  end

endmodule
