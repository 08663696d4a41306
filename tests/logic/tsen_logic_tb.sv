`timescale 1ns / 1ps

module tsen_logic_tb;

  localparam real PERIOD = 100.0;
  localparam real TCLK = 100e-9;
  localparam int  WAIT_LIMIT = 1400;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real ELEMENTARY_CHARGE = 1.602176634e-19;
  localparam real TR = 300.15;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic [4:0] trim = 5'd16;
  real        temp_c = 27.0;
  real        residue = 0.5;
  logic [1:0] avg = 2'd0;
  logic [8:0] alert_th = 9'd511, alert_clr = 9'd0;
  logic [8:0] count;
  logic [14:0] result;
  logic       alert;
  logic       done, busy, err, chg, dis, rst, comp;
  real        vc;

  tsen_model dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // parameter file
  string names[26] = '{"vbe1_r", "vg0", "eta", "rho", "vos_core", "rseg_r", "tc1", "tc2",
                       "r1_segments", "r2_segments", "a_p", "a_p_tc", "a_p_tc2", "a_p_tc3", "a_v",
                       "a_v_tc", "a_v_tc2", "a_v_tc3", "vamp", "g_p", "g_v", "cap", "vref_r",
                       "vref_tc", "td_rise", "td_fall"};
  real   values[26];
  bit    found[26];

  function automatic real param(input string name);
    foreach (names[i])
      if (names[i] == name) return values[i];
    $fatal(1, "no parameter %s", name);
  endfunction

  task automatic read_params(input string path);
    int handle, fields, known;
    string line, key, rest;
    real value;
    handle = $fopen(path, "r");
    if (!handle) $fatal(1, "no parameter file %s", path);
    while ($fgets(line, handle)) begin
      rest = "";
      key = "";
      fields = $sscanf(line, "%s %f %s", key, value, rest);
      if (fields <= 0 || key.substr(0, 0) == "#") continue;
      if (fields != 2) $fatal(1, "%s: unparsed line: %s", path, line);
      known = 0;
      foreach (names[i])
        if (names[i] == key) begin
          if (found[i]) $fatal(1, "%s: %s repeated", path, key);
          found[i] = 1'b1;
          values[i] = value;
          known = 1;
        end
      if (!known) $fatal(1, "%s: unknown key %s", path, key);
    end
    $fclose(handle);
    foreach (names[i])
      if (!found[i]) $fatal(1, "%s: no %s", path, names[i]);
  endtask

  // count from the model's equations
  // The fall of the PTAT current and the rise of the VBE/R current along the ramp
  // (g_p, g_v) are integrated over it; with both zero this is 256 Iptat / Ivbe.
  function automatic real expected(input real celsius, input int code);
    real t, dt, vt, vbe1, dvbe, rseg, ip, iv, cap, top, gp, gv;
    t = celsius + 273.15;
    dt = t - TR;
    vt = BOLTZMANN * t / ELEMENTARY_CHARGE;
    vbe1 = param("vg0") - (param("vg0") - param("vbe1_r")) * t / TR
           - (param("eta") - 1.0) * vt * $ln(t / TR);
    dvbe = vt * $ln(8.0 * param("rho")) + param("vos_core");
    rseg = param("rseg_r") * (1.0 + param("tc1") * dt + param("tc2") * dt * dt);
    ip = param("a_p") * (1.0 + dt * (param("a_p_tc") + dt * (param("a_p_tc2") + dt * param("a_p_tc3")))) * dvbe / (param("r1_segments") * rseg);
    iv = param("a_v") * (1.0 + dt * (param("a_v_tc") + dt * (param("a_v_tc2") + dt * param("a_v_tc3"))))
         * (vbe1 + param("vamp"))
         / ((param("r2_segments") - (code - 16)) * rseg);
    cap = param("cap");
    gp = param("g_p");
    gv = param("g_v");
    top = gp == 0.0 ? 256.0 * TCLK * ip / cap : (1.0 - $exp(-gp * 256.0 * TCLK * ip / cap)) / gp;
    return gv == 0.0 ? top * cap / (iv * TCLK) : $ln(1.0 + gv * top) * cap / (gv * iv * TCLK);
  endfunction

  // observers
  int chg_run = 0, dis_run = 0, last_chg = 0, last_dis = 0, rst_pulses = 0;
  logic rst_before = 1'b0;

  always @(negedge clk) begin
    if (chg) chg_run++;
    else if (chg_run) begin last_chg = chg_run; chg_run = 0; end
    if (dis) dis_run++;
    else if (dis_run) begin last_dis = dis_run; dis_run = 0; end
    if (rst && !rst_before) rst_pulses++;
    rst_before = rst;
  end

  // bookkeeping
  int passed = 0, failures = 0;

  task automatic check(input string name, input bit ok, input string detail = "");
    if (ok) begin
      passed++;
      $display("pass  %s %s", name, detail);
    end else begin
      failures++;
      $display("FAIL  %s %s", name, detail);
    end
  endtask

  function automatic bit near(input int n, input real target);
    return n >= target - 1.0 && n <= target + 1.0;
  endfunction

  // one conversion from IDLE, timed in clock edges from start to done
  task automatic convert(output int n, output bit e, output int cycles);
    int waited = 0;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    while (done !== 1'b1 && waited < WAIT_LIMIT) begin
      @(negedge clk);
      waited++;
    end
    n = count;
    e = err;
    cycles = done === 1'b1 ? waited : -1;
  endtask

  task automatic wait_done(output bit seen);
    int waited = 0;
    @(negedge clk);
    while (done !== 1'b1 && waited < WAIT_LIMIT) begin
      @(negedge clk);
      waited++;
    end
    seen = done === 1'b1;
  endtask

  task automatic conversion(input string name, input real celsius, input real start_residue);
    int n, cycles;
    bit e;
    real target;
    temp_c = celsius;
    residue = start_residue;
    target = expected(celsius, trim);
    convert(n, e, cycles);
    check(name, near(n, target) && !e && cycles > 0 && cycles <= 1024,
          $sformatf("count %0d err %0b cycles %0d, expected %.3f", n, e, cycles, target));
    repeat (2) @(negedge clk);
  endtask

  task automatic continuous(input real celsius);
    int counts[$], lowest = 511, highest = -2;
    real sum = 0.0, target;
    bit seen;
    temp_c = celsius;
    residue = 0.3;
    target = expected(celsius, trim);
    rst_pulses = 0;
    @(negedge clk) start = 1'b1;
    for (int k = 0; k < 17; k++) begin
      wait_done(seen);
      counts.push_back(!seen ? -1 : err ? -2 : int'(count));
    end
    @(negedge clk) start = 1'b0;
    foreach (counts[k]) begin
      if (k > 0) sum += counts[k];
      if (counts[k] < lowest) lowest = counts[k];
      if (counts[k] > highest) highest = counts[k];
    end
    check("continuous_counts", lowest >= target - 1.0 && highest <= target + 1.0,
          $sformatf("min %0d max %0d, expected %.3f", lowest, highest, target));
    check("continuous_mean", sum / 16.0 >= target - 0.125 && sum / 16.0 <= target + 0.125,
          $sformatf("mean of 16 %.4f, expected %.4f", sum / 16.0, target));
    check("continuous_no_reset", rst_pulses == 1, $sformatf("%0d reset pulses", rst_pulses));
    wait_done(seen);
    repeat (2) @(negedge clk);
    check("continuous_stops", !busy && !chg && !dis && !rst);
  endtask

  `include "tsen_ctrl_states.svh"

  // cycles held in each state before rst_n
  int hold[7] = '{0, 3, 20, 1, 100, 100, 0};

  task automatic reset_in_every_state(input real celsius);
    bit reached;
    state_t state;
    int n, cycles;
    bit e;
    temp_c = celsius;
    for (int s = IDLE; s <= DONE; s++) begin
      state = state_t'(s);
      residue = 0.1 * s;
      repeat (3) @(negedge clk);
      reach(state, hold[s], reached);
      check({"reach_", state.name()}, reached);
      #(PERIOD / 4) rst_n = 1'b0;
      #5;
      check({"rst_n_opens_", state.name()}, {chg, dis, rst, done, busy} === '0,
            $sformatf("chg dis rst done busy %b", {chg, dis, rst, done, busy}));
      repeat (2) @(posedge clk);
      #(PERIOD / 4) rst_n = 1'b1;
      repeat (3) @(negedge clk);
      check({"idle_after_", state.name()}, {chg, dis, rst, busy} === '0);
      convert(n, e, cycles);
      check({"convert_after_", state.name()}, near(n, expected(celsius, trim)) && !e,
            $sformatf("count %0d err %0b, expected %.3f", n, e, expected(celsius, trim)));
    end
  endtask

  // an err, then with start held high the next conversion must begin in RESET
  task automatic err_case(input string name, input real celsius, input int want_count,
                          input bit want_dis, input int want_run);
    bit seen;
    int waited = 0, run;
    temp_c = celsius;
    residue = 0.5;
    rst_pulses = 0;
    @(negedge clk) start = 1'b1;
    wait_done(seen);
    #1;
    run = want_dis ? last_dis : last_chg;
    check(name, seen && err === 1'b1 && count == want_count && run == want_run,
          $sformatf("done %0b err %0b count %0d, last %s run %0d cycles", seen, err, count,
                    want_dis ? "dis" : "chg", run));
    while (!(rst || chg || dis) && waited < 4) begin
      @(negedge clk);
      waited++;
    end
    #1;
    check({name, "_then_reset"}, rst === 1'b1 && !chg && !dis && rst_pulses == 2,
          $sformatf("rst %0b chg %0b dis %0b, %0d reset pulses", rst, chg, dis, rst_pulses));
    @(negedge clk) start = 1'b0;
    wait_done(seen);
    repeat (2) @(negedge clk);
    check({name, "_stops"}, !busy && !chg && !dis && !rst);
  endtask

  string params, case_name;

  initial begin
    if (!$value$plusargs("params=%s", params)) $fatal(1, "give +params=PATH");
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "give +case=NAME");
    read_params(params);

    // power-up
    #10 rst_n = 1'b0;
    #(3 * PERIOD) rst_n = 1'b1;
    repeat (4) @(negedge clk);

    if (case_name == "nominal") begin
      conversion("convert_cold", -20.0, 0.25);
      conversion("convert_hot", 110.0, 0.75);
      continuous(27.0);
      reset_in_every_state(27.0);
    end else if (case_name == "precharge_timeout")
      err_case(case_name, 27.0, 0, 1'b0, 400);
    else if (case_name == "predischarge_timeout")
      err_case(case_name, 27.0, 0, 1'b1, 64);
    else if (case_name == "count_limit")
      err_case(case_name, 27.0, 511, 1'b1, 511);
    else
      $fatal(1, "unknown case %s", case_name);

    $display("%0d passed, %0d failed", passed, failures);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
