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
  localparam real HALF_PERIOD = 50e-9;
  localparam int  CURVE_ORDER = 9;
  localparam int  CODES = 64;
  localparam int  MONOTONE_STEPS = 2000;

  // capacitor arrays in units
  int  c1, c2, c3;
  real cp;

  // OTA
  real vos, swing, crossover, margin, sr;
  real curve [1:CURVE_ORDER];

  // trim DAC
  real trim_table [CODES];
  real trim_tc, temp, temperature;

  // phase 2 width in seconds
  real t2;

  // loop dynamics, set from crossover and margin
  bit  one_pole;
  real unity, second_pole, natural, damping;

  // charge on the summing node held by C2 and Cp during phase 1
  real q_node;
  real held;

  function automatic bit finite(real value);
    return value == value && value < 1e308 && value > -1e308;
  endfunction

  // read parameters
  function automatic real parse_real(string name, string text);
    real value;
    string rest;
    if ($sscanf(text, "%f%s", value, rest) != 1 || !finite(value))
      $fatal(1, "ullsift_model: value '%s' of parameter '%s' is not a finite number", text, name);
    return value;
  endfunction

  function automatic int parse_units(string name, string text);
    int value;
    string rest;
    if ($sscanf(text, "%d%s", value, rest) != 1 || value <= 0 || value > 1000)
      $fatal(1, "ullsift_model: value '%s' of parameter '%s' is not a unit count from 1 to 1000", text, name);
    return value;
  endfunction

  task automatic load_parameters();
    localparam int FIXED = 12;
    localparam int COUNT = FIXED + CURVE_ORDER + CODES;
    string fixed_names [FIXED] = '{"c1", "c2", "c3", "cp", "vos", "swing", "crossover", "margin",
                                   "sr", "t2", "trim_tc", "temp"};
    string names [COUNT];
    string path, line, name, text, extra;
    int fd, fields, index;
    bit seen [COUNT];
    real value;

    // list every name
    foreach (fixed_names[i])
      names[i] = fixed_names[i];
    for (int k = 1; k <= CURVE_ORDER; k++)
      names[FIXED + k - 1] = $sformatf("curve%0d", k);
    for (int k = 0; k < CODES; k++)
      names[FIXED + CURVE_ORDER + k] = $sformatf("trim%0d", k);
    foreach (seen[i])
      seen[i] = 1'b0;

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
      if (fields != 2) begin
        // Drop the line end with substr because Icarus 13 has no string getc.
        while (line.len() > 0 && (line.substr(line.len() - 1, line.len() - 1) == "\n" ||
                                  line.substr(line.len() - 1, line.len() - 1) == "\r"))
          line = line.substr(0, line.len() - 2);
        $fatal(1, "ullsift_model: line '%s' in '%s' is not a 'name value' pair", line, path);
      end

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

      if (index < 3) begin
        case (index)
          0: c1 = parse_units(name, text);
          1: c2 = parse_units(name, text);
          2: c3 = parse_units(name, text);
        endcase
      end else begin
        value = parse_real(name, text);
        if (index >= FIXED + CURVE_ORDER)
          trim_table[index - FIXED - CURVE_ORDER] = value;
        else if (index >= FIXED)
          curve[index - FIXED + 1] = value;
        else
          case (index)
            3:  cp = value;
            4:  vos = value;
            5:  swing = value;
            6:  crossover = value;
            7:  margin = value;
            8:  sr = value;
            9:  t2 = value;
            10: trim_tc = value;
            11: temp = value;
          endcase
      end
    end
    $fclose(fd);

    foreach (names[i])
      if (!seen[i])
        $fatal(1, "ullsift_model: parameter '%s' is missing from '%s'", names[i], path);

    // check ranges
    if (cp < 0.0)
      $fatal(1, "ullsift_model: cp is %g in '%s', must not be negative", cp, path);
    if (swing <= 0.0 || crossover <= 0.0 || sr <= 0.0)
      $fatal(1, "ullsift_model: swing, crossover and sr must be positive in '%s'", path);
    if (margin <= 0.0 || margin >= 180.0)
      $fatal(1, "ullsift_model: margin is %g degrees in '%s', must lie between 0 and 180", margin, path);
    if (t2 <= 0.0 || t2 > HALF_PERIOD)
      $fatal(1, "ullsift_model: t2 is %g s in '%s', must lie in phase 2 (0 to %g s)", t2, path, HALF_PERIOD);
    if (temp <= -273.15)
      $fatal(1, "ullsift_model: temp is %g C in '%s', below absolute zero", temp, path);
  endtask

  // Take the die temperature from the command line
  task automatic set_temperature();
    string text;
    temperature = temp;
    if ($value$plusargs("temp=%s", text))
      temperature = parse_real("+temp", text);
    if (temperature <= -273.15)
      $fatal(1, "ullsift_model: +temp=%g C is below absolute zero", temperature);
    if (1.0 + trim_tc * (temperature - temp) <= 0.0)
      $fatal(1, "ullsift_model: trim_tc %g 1/K reverses the trim correction at %g C", trim_tc, temperature);
  endtask

  // OTA inverse curve and its slope
  function automatic real curve_error(real v);
    real sum;
    sum = 0.0;
    for (int k = CURVE_ORDER; k >= 1; k--)
      sum = (sum + curve[k]) * v;
    return sum;
  endfunction

  function automatic real curve_slope(real v);
    real sum;
    sum = 0.0;
    for (int k = CURVE_ORDER; k >= 1; k--)
      sum = sum * v + k * curve[k];
    return sum;
  endfunction

  // Check the curve rises over the whole swing
  task automatic check_curve();
    real v, previous, present;
    previous = curve_error(-swing);
    for (int i = 1; i <= MONOTONE_STEPS; i++) begin
      v = swing * (2.0 * i / MONOTONE_STEPS - 1.0);
      present = curve_error(v);
      if (!(present > previous))
        $fatal(1, "ullsift_model: OTA curve does not rise between %g V and %g V", v - 2.0 * swing / MONOTONE_STEPS, v);
      previous = present;
    end
  endtask

  // Derive the closed-loop settling constants
  // T(s) = unity / (s (1 + s / second_pole)) has phase margin `margin` at crossover,
  // so second_pole = wc tan(margin) and unity = wc / sin(margin).
  task automatic set_loop();
    real wc, phase;
    wc = 2.0 * PI * crossover;
    one_pole = margin >= 90.0;
    if (one_pole) begin
      unity = wc;
      return;
    end
    phase = margin * PI / 180.0;
    second_pole = wc * $tan(phase);
    unity = wc / $sin(phase);
    natural = $sqrt(unity * second_pole);
    damping = 0.5 * $sqrt(second_pole / unity);
  endtask

  function automatic real trim_correction(logic [5:0] code);
    return trim_table[code] * (1.0 + trim_tc * (temperature - temp));
  endfunction

  // Solve curve_error(v) + load * v = drive on [-swing, swing]
  // The left side rises with v, so a root outside the swing means the output sits at
  // the rail on that side. Newton falls back to bisection when it leaves the bracket.
  function automatic real solve_static(real load, real drive);
    real lo, hi, v, residual, step;
    lo = -swing;
    hi = swing;
    if (curve_error(lo) + load * lo >= drive)
      return lo;
    if (curve_error(hi) + load * hi <= drive)
      return hi;

    v = drive / (curve[1] + load);
    if (!(v > lo && v < hi))
      v = 0.0;

    for (int i = 0; i < 200; i++) begin
      residual = curve_error(v) + load * v - drive;
      if (residual > 0.0)
        hi = v;
      else if (residual < 0.0)
        lo = v;
      else
        break;
      step = residual / (curve_slope(v) + load);
      if (!(v - step > lo && v - step < hi))
        step = v - 0.5 * (lo + hi);
      v = v - step;
      if ((step < 0.0 ? -step : step) <= 1e-15 * (1.0 + (v < 0.0 ? -v : v)))
        break;
    end
    return v;
  endfunction

  // Error left after time t of the linear loop, from error e0 and its slope rate0
  function automatic real free_response(real e0, real rate0, real t);
    real sigma, damped, root, slow, fast, a;
    if (one_pole)
      return e0 * $exp(-unity * t);

    // Treat a damping this close to 1 as critical to avoid cancelling terms.
    if (damping > 1.0 - 1e-6 && damping < 1.0 + 1e-6)
      return (e0 + (rate0 + natural * e0) * t) * $exp(-natural * t);

    if (damping < 1.0) begin
      sigma = damping * natural;
      damped = natural * $sqrt(1.0 - damping * damping);
      return $exp(-sigma * t) * (e0 * $cos(damped * t) + (rate0 + sigma * e0) / damped * $sin(damped * t));
    end

    root = natural * $sqrt(damping * damping - 1.0);
    fast = damping * natural + root;
    slow = natural * natural / fast;
    a = (rate0 + fast * e0) / (fast - slow);
    return a * $exp(-slow * t) + (e0 - a) * $exp(-fast * t);
  endfunction

  // Distance covered after slewing for time t from rest
  // The integrator ramps at sr and the output follows it through the second pole.
  function automatic real slewed(real t);
    if (one_pole)
      return sr * t;
    return sr * (t - (1.0 - $exp(-second_pole * t)) / second_pole);
  endfunction

  // Settle from start toward target within t2
  // Slewing is the integrator's rate unity * error clipped at sr, so it ends where the
  // remaining distance falls to sr / unity. The output's lag behind the ramp at that
  // point becomes the initial slope of the linear response, which keeps the output
  // and its slope continuous at the switch and makes the result continuous in the step.
  function automatic real settle(real start, real target);
    real distance, direction, linear_range, slew_end, rate, gap, step;
    distance = target - start;
    direction = distance < 0.0 ? -1.0 : 1.0;
    distance = direction * distance;
    linear_range = sr / unity;

    if (distance <= linear_range)
      return target - direction * free_response(distance, 0.0, t2);
    gap = distance - linear_range;
    if (slewed(t2) <= gap)
      return start + direction * slewed(t2);

    // Find the end of slewing
    // slewed() is convex, so Newton from the right of the root closes in monotonically.
    if (one_pole)
      slew_end = gap / sr;
    else begin
      slew_end = gap / sr + 1.0 / second_pole;
      if (slew_end > t2)
        slew_end = t2;
      for (int i = 0; i < 100; i++) begin
        step = (slewed(slew_end) - gap) / (sr * (1.0 - $exp(-second_pole * slew_end)));
        slew_end = slew_end - step;
        if ((step < 0.0 ? -step : step) <= 1e-22)
          break;
      end
    end

    rate = one_pole ? sr : sr * (1.0 - $exp(-second_pole * slew_end));
    return target - direction * free_response(linear_range, -rate, t2 - slew_end);
  endfunction

  initial begin
    load_parameters();
    set_temperature();
    check_curve();
    set_loop();
    q_node = 0.0;
    held = 0.0;
    vout = 0.0;
  end

  // Phase 2 update
  // C1 left its node-side plate at common mode in phase 1, so it brings -c1 * vin
  // onto the summing node. C3 arrives empty. With vx the summing-node voltage the
  // node obeys ctotal * vx - cfb * v = charge and the OTA vos + trim - vx = curve(v).
  always @(posedge clk) begin
    real voffset, charge, ctotal, cfb, settled, vx;
    voffset = vos + trim_correction(trim);
    ctotal = c1 + c2 + c3 + cp;
    cfb = c2 + c3;
    if (rst) begin
      q_node = 0.0;
      held = solve_static(0.0, voffset);
    end else begin
      charge = q_node - c1 * vin;
      settled = settle(held, solve_static(cfb / ctotal, voffset - charge / ctotal));
      vx = (charge + cfb * settled) / ctotal;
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

  string stimulus = "dc", out_path = "", codes_path = "";
  real   level = 0.0, amplitude = 0.0, frequency = 0.0, vin_phase2 = 0.0;
  int    cycles = 200, reset_cycles = 0, code = 32;
  bit    drive_phase2;
  int    fd, codes_fd, row;
  int    codes [$];

  ullsift_model dut (.clk, .rst, .trim, .vin, .vout);

  always #(PERIOD / 2.0) clk = ~clk;

  // Stimulus value for the C1 sampling instant at the end of this phase 1
  function automatic real stimulus_at(real t_seconds);
    if (stimulus == "sine")
      return level + amplitude * $sin(2.0 * PI * frequency * t_seconds);
    return level;
  endfunction

  function automatic int checked_code(int value);
    if (value < 0 || value > 63)
      $fatal(1, "ullsift_model_tb: trim code %0d is outside 0 to 63", value);
    return value;
  endfunction

  // Run one code for `cycles` cycles, the first reset_cycles of them in rst
  task automatic run_code(int value);
    real t_sample, t_valid, vout_phase1;
    trim = value[5:0];
    for (int k = 0; k < cycles; k++) begin
      // mid phase 1
      rst = (k < reset_cycles);
      #(PERIOD / 4.0);
      t_sample = ($realtime + PERIOD / 4.0) * 1e-9;
      vin = stimulus_at(t_sample);

      // end of phase 1
      #(PERIOD / 4.0 - 1.0);
      t_valid = row * PERIOD * 1e-9;
      vout_phase1 = vout;

      // Drive vin away in phase 2 on request, since C1 must ignore it there.
      #(PERIOD / 4.0 + 1.0);
      if (drive_phase2)
        vin = vin_phase2;

      // end of phase 2
      #(PERIOD / 4.0 - 1.0);
      $fdisplay(fd, "%0d %0d %.17e %.17e %.17e %.17e %.17e %0d",
                row, rst, t_sample, stimulus_at(t_sample), t_valid, vout_phase1, vout, value);
      row++;
      #(1.0);
    end
  endtask

  initial begin
    int value;

    // read plusargs
    void'($value$plusargs("stim=%s", stimulus));
    void'($value$plusargs("level=%f", level));
    void'($value$plusargs("amp=%f", amplitude));
    void'($value$plusargs("freq=%f", frequency));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("rst_cycles=%d", reset_cycles));
    void'($value$plusargs("trim=%d", code));
    void'($value$plusargs("codes=%s", codes_path));
    drive_phase2 = $value$plusargs("vin_ph2=%f", vin_phase2);
    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "ullsift_model_tb: no output file given (+out=FILE)");
    if (stimulus != "dc" && stimulus != "sine")
      $fatal(1, "ullsift_model_tb: unknown stimulus '%s' (dc or sine)", stimulus);
    if (cycles <= 0)
      $fatal(1, "ullsift_model_tb: cycles must be positive");

    // list the trim codes
    if (codes_path == "")
      codes.push_back(checked_code(code));
    else begin
      codes_fd = $fopen(codes_path, "r");
      if (codes_fd == 0)
        $fatal(1, "ullsift_model_tb: cannot open code list '%s'", codes_path);
      while ($fscanf(codes_fd, "%d", value) == 1)
        codes.push_back(checked_code(value));
      if (!$feof(codes_fd))
        $fatal(1, "ullsift_model_tb: code list '%s' holds something other than codes", codes_path);
      $fclose(codes_fd);
      if (codes.size() == 0)
        $fatal(1, "ullsift_model_tb: code list '%s' is empty", codes_path);
    end

    fd = $fopen(out_path, "w");
    if (fd == 0)
      $fatal(1, "ullsift_model_tb: cannot open output file '%s'", out_path);
    $fdisplay(fd, "# cycle rst t_sample vin t_valid vout vout_ph2 trim");
    $display("ullsift_model_tb: %s stimulus, %0d cycles for each of %0d codes, writing %s",
             stimulus, cycles, codes.size(), out_path);

    row = 0;
    foreach (codes[i])
      run_code(codes[i]);

    $fdisplay(fd, "# end %0d", row);
    $fclose(fd);
    $finish;
  end

endmodule
