`timescale 1ns / 1ps

// vc is integrated analytically between switch and temperature events, and
// each comparator crossing is solved in closed form and scheduled at its time.
module tsen_model (
  input  logic       clk, rst_n, start,
  input  logic [4:0] trim,
  input  logic [1:0] avg,
  input  logic [8:0] alert_th, alert_clr,
  input  real        temp_c,
  input  real        residue,
  output logic [8:0] count,
  output logic       done, busy, err,
  output logic [14:0] result,
  output logic       alert,
  output logic       chg, dis, rst, comp,
  output real        vc
);

  localparam real K_OVER_Q = 8.617333262e-5;
  localparam real KELVIN   = 273.15;
  localparam real T_REF    = 300.15;
  localparam real TCLK     = 100e-9;
  localparam real NS       = 1e9;
  localparam real LONGEST  = 1.0;
  localparam real TOLERANCE = 1e-6;
  localparam int  KEYS     = 28;

  tsen_ctrl ctrl (.*);

  // parameter file
  string names [KEYS] = '{
    "vbe1_r", "vg0", "eta", "rho", "vos_core", "rseg_r", "tc1", "tc2",
    "r1_segments", "r2_segments", "a_p", "a_p_tc", "a_p_tc2", "a_p_tc3", "a_v", "a_v_tc", "a_v_tc2",
    "a_v_tc3", "vamp",
    "g_p", "g_v", "cap", "c_ptat", "c_nout", "vref_r", "vref_tc", "td_rise", "td_fall"
  };
  real values [KEYS];
  bit  seen [KEYS];
  bit  loaded = 1'b0;

  real vbe1_r, vg0, eta, rho, vos_core, rseg_r, tc1, tc2, r1_segments, r2_segments;
  real a_p, a_p_tc, a_p_tc2, a_p_tc3, a_v, a_v_tc, a_v_tc2, a_v_tc3, vamp, g_p, g_v, cap, c_ptat, c_nout, vref_r, vref_tc,
       td_rise, td_fall;

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  // the decimal form that model::read_params accepts too
  function automatic bit is_number(string word);
    int i = 0;
    int digits = 0;
    if (i < word.len() && (word[i] == "+" || word[i] == "-")) i++;
    while (i < word.len() && is_digit(word[i])) begin i++; digits++; end
    if (i < word.len() && word[i] == ".") begin
      i++;
      while (i < word.len() && is_digit(word[i])) begin i++; digits++; end
    end
    if (digits == 0) return 1'b0;
    if (i < word.len() && (word[i] == "e" || word[i] == "E")) begin
      i++;
      digits = 0;
      if (i < word.len() && (word[i] == "+" || word[i] == "-")) i++;
      while (i < word.len() && is_digit(word[i])) begin i++; digits++; end
      if (digits == 0) return 1'b0;
    end
    return i == word.len();
  endfunction

  function automatic int key_index(string key);
    for (int i = 0; i < KEYS; i++)
      if (names[i] == key) return i;
    return -1;
  endfunction

  function automatic real param(string key);
    return values[key_index(key)];
  endfunction

  task automatic read_params;
    string path, line, key, word, extra;
    int handle, fields, index, line_number;
    real value;

    if (!$value$plusargs("params=%s", path))
      $fatal(1, "tsen_model: no parameter file, give +params=PATH");
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "tsen_model: no parameter file at %s", path);

    line_number = 0;
    while (!$feof(handle)) begin
      line = "";
      if ($fgets(line, handle) == 0) break;
      line_number++;
      key = "";
      fields = $sscanf(line, "%s %s %s", key, word, extra);
      if (fields <= 0 || key.substr(0, 0) == "#") continue;
      if (fields != 2)
        $fatal(1, "tsen_model: %s:%0d: 'key value' expected", path, line_number);
      index = key_index(key);
      if (index < 0)
        $fatal(1, "tsen_model: %s:%0d: unknown key %s", path, line_number, key);
      if (seen[index])
        $fatal(1, "tsen_model: %s:%0d: %s given twice", path, line_number, key);
      if (!is_number(word) || $sscanf(word, "%f", value) != 1 || value - value != 0.0)
        $fatal(1, "tsen_model: %s:%0d: %s is not a finite number: '%s'", path, line_number, key, word);
      values[index] = value;
      seen[index] = 1'b1;
    end
    $fclose(handle);
    for (int i = 0; i < KEYS; i++)
      if (!seen[i]) $fatal(1, "tsen_model: %s has no %s", path, names[i]);

    vbe1_r      = param("vbe1_r");
    vg0         = param("vg0");
    eta         = param("eta");
    rho         = param("rho");
    vos_core    = param("vos_core");
    rseg_r      = param("rseg_r");
    tc1         = param("tc1");
    tc2         = param("tc2");
    r1_segments = param("r1_segments");
    r2_segments = param("r2_segments");
    a_p         = param("a_p");
    a_p_tc      = param("a_p_tc");
    a_p_tc2     = param("a_p_tc2");
    a_p_tc3     = param("a_p_tc3");
    a_v         = param("a_v");
    a_v_tc      = param("a_v_tc");
    a_v_tc2     = param("a_v_tc2");
    a_v_tc3     = param("a_v_tc3");
    vamp        = param("vamp");
    g_p         = param("g_p");
    g_v         = param("g_v");
    cap         = param("cap");
    c_ptat      = param("c_ptat");
    c_nout      = param("c_nout");
    vref_r      = param("vref_r");
    vref_tc     = param("vref_tc");
    td_rise     = param("td_rise");
    td_fall     = param("td_fall");

    if (cap <= 0.0 || rseg_r <= 0.0 || r1_segments <= 0.0 || r2_segments <= 15.0)
      $fatal(1, "tsen_model: %s: cap, rseg_r and r1_segments must be positive, r2_segments above 15", path);
    if (rho <= 0.0 || td_rise < 0.0 || td_fall < 0.0)
      $fatal(1, "tsen_model: %s: rho must be positive, td_rise and td_fall not negative", path);
  endtask

  // front end at the present temperature and code, currents at vc = vref
  real iptat, ivbe, vref;

  task automatic bias;
    real kelvin, delta, vt, vbe1, dvbe, rseg, r1, r2;
    kelvin = temp_c + KELVIN;
    delta  = kelvin - T_REF;
    vt     = K_OVER_Q * kelvin;
    vbe1   = vg0 - (vg0 - vbe1_r) * kelvin / T_REF - (eta - 1.0) * vt * $ln(kelvin / T_REF);
    dvbe   = vt * $ln(8.0 * rho) + vos_core;
    rseg   = rseg_r * (1.0 + tc1 * delta + tc2 * delta * delta);
    r1     = r1_segments * rseg;
    r2     = (r2_segments - (real'(trim) - 16.0)) * rseg;
    vref   = vref_r + vref_tc * delta;

    // an undriven trim selects no tap, so the conversion times out
    if ($isunknown(trim)) begin
      iptat = 0.0;
      ivbe  = 0.0;
    end else begin
      iptat = a_p * (1.0 + delta * (a_p_tc + delta * (a_p_tc2 + delta * a_p_tc3))) * dvbe / r1;
      ivbe  = a_v * (1.0 + delta * (a_v_tc + delta * (a_v_tc2 + delta * a_v_tc3))) * (vbe1 + vamp) / r2;
    end
  endtask

  // integrator: with x = vc - vref, dx/dt = rate - pull * x while a switch is on
  real     vc_from = 0.0;
  realtime time_from = 0.0;
  real     rate = 0.0, pull = 0.0;
  bit      shorted = 1'b0;
  logic    above = 1'b0;

  // (1 - exp(-y)) / y and ln(1 + z) / z, by series near zero
  function automatic real relax(real y);
    if (y < 1e-4 && y > -1e-4) return 1.0 - y / 2.0 + y * y / 6.0;
    return (1.0 - $exp(-y)) / y;
  endfunction

  function automatic real log_relax(real z);
    if (z < 1e-4 && z > -1e-4) return 1.0 - z / 2.0 + z * z / 3.0;
    return $ln(1.0 + z) / z;
  endfunction

  function automatic real vc_now;
    real x, span;
    if (shorted) return 0.0;
    x    = vc_from - vref;
    span = ($realtime - time_from) / NS;
    return vc_from + (rate - pull * x) * span * relax(pull * span);
  endfunction

  task automatic settle;
    vc_from   = vc_now();
    time_from = $realtime;
    vc        = vc_from;
  endtask

  // comparator crossing, solved and scheduled; a newer plan voids older ones
  int unsigned plan = 0, fire = 0;
  bit          flip_planned = 1'b0;

  task automatic replan;
    real x, slope, span;
    bit  found;

    rate = 0.0;
    pull = 0.0;
    // each output's drain node follows vc while it is steered there, and adds to C
    if (chg === 1'b1) begin
      rate += iptat / (cap + c_ptat);
      pull += iptat * g_p / (cap + c_ptat);
    end
    if (dis === 1'b1) begin
      rate -= ivbe / (cap + c_nout);
      pull += ivbe * g_v / (cap + c_nout);
    end

    x = vc_from - vref;
    if (x > TOLERANCE && !above || x < -TOLERANCE && above)
      above = !above;

    slope = shorted ? 0.0 : rate - pull * x;
    found = 1'b0;
    span  = 0.0;
    if (above && slope < 0.0 || !above && slope > 0.0) begin
      if (above && x <= 0.0 || !above && x >= 0.0)
        found = 1'b1;
      else if (rate != 0.0 && 1.0 - pull * x / rate > 0.0) begin
        found = 1'b1;
        span  = -x / rate * log_relax(-pull * x / rate);
      end
    end

    plan++;
    flip_planned = found && span <= LONGEST;
    if (found)
      fire <= #((span > LONGEST ? LONGEST : span) * NS) plan;
  endtask

  always @(fire)
    if (fire == plan) begin
      settle;
      if (flip_planned) begin
        above = !above;
        plan++;
      end else
        replan;
    end

  always @(above)
    comp <= #((above ? td_rise : td_fall) * NS) above;

  // switch changes
  // The residue raises the level at which PREDISCHARGE starts by a fraction of one discharge
  // cycle, which moves its crossing by the same fraction of a clock period. Stepped from 0 to
  // 1, it sweeps the start of CHARGE evenly across one code, as the phase of the PRECHARGE
  // crossing against the clock does in the circuit.
  bit predischarge_next = 1'b0;

  always @(chg, dis, rst)
    if (loaded) begin
      settle;
      if (rst === 1'b1) predischarge_next = 1'b1;
      if (dis === 1'b1 && predischarge_next) begin
        vc_from += residue * ivbe * TCLK / (cap + c_nout);
        predischarge_next = 1'b0;
      end
      shorted = rst === 1'b1;
      if (shorted) vc_from = 0.0;
      vc = vc_from;
      replan;
    end

  // temperature and code
  always @(temp_c, trim)
    if (loaded) begin
      settle;
      bias;
      replan;
    end

  always @(clk)
    if (loaded) vc = vc_now();

  initial begin
    comp = 1'b0;
    vc   = 0.0;
    read_params;
    bias;
    loaded = 1'b1;
    replan;
  end

endmodule
