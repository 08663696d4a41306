`timescale 1ns / 1ps

module tsen_logic_tb;

  localparam real PERIOD = 100.0;
  localparam real TCLK = 100e-9;
  localparam int  WAIT_LIMIT = 1400;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real ELEMENTARY_CHARGE = 1.602176634e-19;
  localparam real TR = 300.15;
  localparam int  AFTER_RUN = 600;
  localparam real MEAN_MARGIN = 0.02;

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
  string names[28] = '{"vbe1_r", "vg0", "eta", "rho", "vos_core", "rseg_r", "tc1", "tc2",
                       "r1_segments", "r2_segments", "a_p", "a_p_tc", "a_p_tc2", "a_p_tc3", "a_v",
                       "a_v_tc", "a_v_tc2", "a_v_tc3", "vamp", "g_p", "g_v", "cap", "c_ptat",
                       "c_nout", "vref_r", "vref_tc", "td_rise", "td_fall"};
  real   values[28];
  bit    found[28];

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
  // (g_p, g_v) are integrated over it; with both zero this is 256 Iptat / Ivbe, scaled by
  // the drain nodes that follow vc in each phase.
  // With below > 0 the ramp starts and ends that many discharge cycles under vref, as a
  // conversion of a run does after the last one's trip.
  function automatic real expected(input real celsius, input int code, input real below = 0.0);
    real t, dt, vt, vbe1, dvbe, rseg, ip, iv, charge_cap, discharge_cap, bottom, top, gp, gv;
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
    charge_cap = param("cap") + param("c_ptat");
    discharge_cap = param("cap") + param("c_nout");
    gp = param("g_p");
    gv = param("g_v");
    bottom = -below * iv * TCLK / discharge_cap;
    top = gp == 0.0 ? bottom + 256.0 * TCLK * ip / charge_cap
        : (1.0 - (1.0 - gp * bottom) * $exp(-gp * 256.0 * TCLK * ip / charge_cap)) / gp;
    return gv == 0.0 ? (top - bottom) * discharge_cap / (iv * TCLK)
         : $ln((1.0 + gv * top) / (1.0 + gv * bottom)) * discharge_cap / (gv * iv * TCLK);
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

  // run observer
  // A conversion ends in DONE, the one state with every switch open and busy or done high.
  bit   watching = 1'b0;
  int   ends = 0, done_pulses = 0, done_end = -1, busy_gaps = 0;
  int   ended[$];

  always @(negedge clk)
    if (watching) begin
      if (!chg && !dis && !rst && (busy || done)) begin
        ends++;
        ended.push_back(count);
      end
      if (done) begin
        done_pulses++;
        done_end = ends;
      end else if (!busy && !done_pulses)
        busy_gaps++;
    end

  // result and alert move only with done on a run without err, or under rst_n
  logic [14:0] result_seen;
  logic        alert_seen;
  int          strays = 0;

  always @(negedge clk) begin
    if ({result, alert} !== {result_seen, alert_seen} && rst_n && !(done === 1'b1 && err === 1'b0))
      strays++;
    result_seen = result;
    alert_seen = alert;
  end

  task automatic reset_pulse;
    @(negedge clk) #(PERIOD / 4) rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #(PERIOD / 4) rst_n = 1'b1;
    repeat (3) @(negedge clk);
  endtask

  function automatic int run_length(input logic [1:0] setting);
    return 1 << (2 * setting);
  endfunction

  // one run from IDLE with avg at setting, watched until done and a while after
  task automatic run(input logic [1:0] setting, output bit seen);
    int waited = 0;
    avg = setting;
    ends = 0;
    done_pulses = 0;
    done_end = -1;
    busy_gaps = 0;
    ended = {};
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    watching = 1'b1;
    while (done !== 1'b1 && waited < run_length(setting) * 1024 + WAIT_LIMIT) begin
      @(negedge clk);
      waited++;
    end
    seen = done === 1'b1;
    repeat (AFTER_RUN) @(negedge clk);
    watching = 1'b0;
  endtask

  function automatic longint total();
    longint sum = 0;
    foreach (ended[i]) sum += ended[i];
    return sum;
  endfunction

  // the counts of K = 1 continuous mode, start held high until the k-th done
  int  singles[$];
  bit  singles_good;

  task automatic single_counts(input int k);
    int waited = 0;
    avg = 2'd0;
    singles = {};
    singles_good = 1'b1;
    @(negedge clk) start = 1'b1;
    while (singles.size() < k && waited < k * 1024 + WAIT_LIMIT) begin
      @(negedge clk);
      waited++;
      if (done === 1'b1) begin
        singles.push_back(count);
        if (err !== 1'b0) singles_good = 1'b0;
      end
    end
    start = 1'b0;
    if (singles.size() < k) singles_good = 1'b0;
    repeat (3) @(negedge clk);
  endtask

  // Discharge goes on for td_fall and then two to three cycles of synchroniser and state
  // register after vc crosses vref, so a run's ramps start that far below it. Where g_p and g_v
  // are not zero, that raises the mean by a few hundredths of a code over expected() at vref.
  function automatic real overshoot();
    return param("td_fall") / TCLK + 2.5;
  endfunction

  // a run of K against K single conversions from the same power-up and residue
  task automatic averaged(input string name, input logic [1:0] setting, input real celsius,
                          input real start_residue);
    int k = run_length(setting), same = 0, lowest = 511, highest = -1;
    bit seen;
    real target, mean;
    temp_c = celsius;
    residue = start_residue;
    target = expected(celsius, trim, overshoot());
    reset_pulse();
    single_counts(k);
    reset_pulse();
    run(setting, seen);
    foreach (ended[i]) begin
      if (i < singles.size() && ended[i] == singles[i]) same++;
      if (ended[i] < lowest) lowest = ended[i];
      if (ended[i] > highest) highest = ended[i];
    end
    mean = result / 64.0;
    check({name, "_done_once"}, seen && done_pulses == 1 && done_end == k && ends == k && !err,
          $sformatf("done %0d times, after conversion %0d of %0d, err %0b", done_pulses, done_end, ends, err));
    check({name, "_busy"}, busy_gaps == 0 && !busy, $sformatf("busy low for %0d cycles inside the run", busy_gaps));
    check({name, "_counts"}, lowest >= target - 1.0 && highest <= target + 1.0,
          $sformatf("min %0d max %0d, expected %.3f", lowest, highest, target));
    check({name, "_as_singles"}, singles_good && same == k && ends == k,
          $sformatf("%0d of %0d counts equal to K = 1 continuous mode", same, k));
    check({name, "_result"}, result == total() * 64 / k,
          $sformatf("result %0d, sum of counts %0d", result, total()));
    check({name, "_mean"}, mean >= target - 1.0 / k - MEAN_MARGIN && mean <= target + 1.0 / k + MEAN_MARGIN,
          $sformatf("mean %.4f, expected %.4f within %.4f", mean, target, 1.0 / k + MEAN_MARGIN));
  endtask

  // avg, alert_th and alert_clr changed during a run act from the next run on
  task automatic settings_case(input real celsius);
    bit seen;
    temp_c = celsius;
    residue = 0.3;
    alert_th = 9'd511;
    alert_clr = 9'd0;
    reset_pulse();

    fork
      run(2'd1, seen);
      begin
        wait (watching);
        wait (ends >= 2 || !watching);
        @(negedge clk);
        avg = 2'd3;
        alert_th = 9'd0;
      end
    join
    check("settings_avg_held", seen && done_end == 4 && ends == 4 && result == total() * 16,
          $sformatf("done after %0d of %0d conversions, result %0d, sum %0d", done_end, ends, result, total()));
    check("settings_th_held", alert === 1'b0, $sformatf("alert %b", alert));

    run(avg, seen);
    check("settings_avg_next", seen && done_end == 64 && ends == 64 && result == total(),
          $sformatf("done after %0d of %0d conversions, result %0d, sum %0d", done_end, ends, result, total()));
    check("settings_th_next", alert === 1'b1, $sformatf("alert %b", alert));

    alert_th = 9'd511;
    fork
      run(2'd2, seen);
      begin
        wait (watching);
        wait (ends >= 5 || !watching);
        @(negedge clk);
        avg = 2'd1;
        alert_clr = 9'd511;
      end
    join
    check("settings_avg_held_shorter", seen && done_end == 16 && ends == 16 && result == total() * 4,
          $sformatf("done after %0d of %0d conversions, result %0d, sum %0d", done_end, ends, result, total()));
    check("settings_clr_held", alert === 1'b1, $sformatf("alert %b", alert));

    run(avg, seen);
    check("settings_avg_next_shorter", seen && done_end == 4 && ends == 4 && result == total() * 16,
          $sformatf("done after %0d of %0d conversions, result %0d, sum %0d", done_end, ends, result, total()));
    check("settings_clr_next", alert === 1'b0, $sformatf("alert %b", alert));
  endtask

  // trim undriven in one conversion of a run: no tap, no current, and that conversion ends in err
  task automatic run_err(input string name, input logic [1:0] setting, input int failing);
    bit seen;
    logic [14:0] result_before;
    int want;
    temp_c = 27.0;
    residue = 0.3;
    alert_th = 9'd0;
    alert_clr = 9'd0;
    run(setting, seen);
    result_before = result;
    check({name, "_before"}, seen && !err && alert === 1'b1 && result != 0,
          $sformatf("err %b alert %b result %0d", err, alert, result));

    // a finished run would read hot and clear alert
    temp_c = 110.0;
    alert_th = 9'd511;
    alert_clr = 9'd511;
    fork
      run(setting, seen);
      begin
        wait (watching);
        wait (ends >= failing - 1 || !watching);
        if (failing > 1) repeat (100) @(negedge clk);
        if (watching) trim = 'x;
      end
    join
    trim = 5'd16;
    want = failing == 1 ? 0 : 511;
    check({name, "_ends_run"}, seen && err === 1'b1 && done_pulses == 1 && done_end == failing && ends == failing
          && count == want,
          $sformatf("err %b, done %0d times after conversion %0d of %0d, count %0d", err, done_pulses, done_end, ends, count));
    check({name, "_keeps"}, result == result_before && alert === 1'b1,
          $sformatf("result %0d, before %0d, alert %b", result, result_before, alert));
    check({name, "_stops"}, !busy && !chg && !dis && !rst);
  endtask

  // alert on each side of alert_th and of alert_clr, with the mean at th - 1, th, clr and clr - 1
  task automatic alert_case(input string name, input logic [1:0] setting, input real celsius);
    bit seen, apart = 1'b0;
    int mean;
    temp_c = celsius;
    residue = 0.3;
    alert_th = 9'd511;
    alert_clr = 9'd0;
    reset_pulse();
    run(setting, seen);
    mean = result[14:6];
    check({name, "_first"}, seen && !err && alert === 1'b0, $sformatf("result %0d, alert %b", result, alert));

    alert_th = 9'(mean + 1);
    run(setting, seen);
    apart |= ended[$] != mean;
    check({name, "_below_th"}, seen && result[14:6] == mean && alert === 1'b0,
          $sformatf("mean %0d, th %0d, last count %0d, alert %b", result[14:6], alert_th, ended[$], alert));

    alert_th = 9'(mean);
    run(setting, seen);
    check({name, "_at_th"}, seen && result[14:6] == mean && alert === 1'b1,
          $sformatf("mean %0d, th %0d, alert %b", result[14:6], alert_th, alert));

    // pins moved while idle leave alert alone
    alert_th = 9'd511;
    alert_clr = 9'd511;
    repeat (50) @(negedge clk);
    check({name, "_idle"}, alert === 1'b1, $sformatf("alert %b", alert));

    alert_th = 9'(mean + 1);
    alert_clr = 9'(mean);
    run(setting, seen);
    apart |= ended[$] != mean;
    check({name, "_at_clr"}, seen && result[14:6] == mean && alert === 1'b1,
          $sformatf("mean %0d, clr %0d, last count %0d, alert %b", result[14:6], alert_clr, ended[$], alert));

    alert_clr = 9'(mean + 1);
    run(setting, seen);
    check({name, "_below_clr"}, seen && result[14:6] == mean && alert === 1'b0,
          $sformatf("mean %0d, clr %0d, alert %b", result[14:6], alert_clr, alert));
    check({name, "_mean_not_count"}, apart, "the last single count must differ from the mean in one run");
  endtask

  // rst_n at points of a run of four, each after a finished run has set result and alert
  typedef enum {IN_IDLE, IN_RESET, IN_PRECHARGE, IN_PREDISCHARGE, FIRST_CHARGE, FIRST_DISCHARGE,
                FIRST_DONE, THIRD_CHARGE, THIRD_DISCHARGE, LAST_DONE} point_t;

  task automatic reach_point(input point_t point, output bit reached);
    state_t early[4] = '{IDLE, RESET, PRECHARGE, PREDISCHARGE};
    int hold[4] = '{0, 3, 20, 1};
    reached = 1'b0;
    avg = 2'd1;
    if (point <= IN_PREDISCHARGE) begin
      reach(early[point], hold[point], reached);
      return;
    end
    ends = 0;
    ended = {};
    done_pulses = 0;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    watching = 1'b1;
    fork
      begin
        case (point)
          FIRST_CHARGE, FIRST_DISCHARGE: begin
            wait (dis === 1'b1);
            wait (chg === 1'b1);
            if (point == FIRST_DISCHARGE) wait (dis === 1'b1);
          end
          FIRST_DONE:
            wait (ends == 1);
          THIRD_CHARGE, THIRD_DISCHARGE: begin
            wait (ends == 2);
            wait (point == THIRD_CHARGE ? chg === 1'b1 : dis === 1'b1);
          end
          default:
            wait (done === 1'b1);
        endcase
        if (point != FIRST_DONE && point != LAST_DONE) repeat (100) @(negedge clk);
        reached = point == FIRST_DONE ? busy === 1'b1 && !chg && !dis && ends == 1
                : point == LAST_DONE ? done === 1'b1
                : point == FIRST_CHARGE || point == THIRD_CHARGE ? chg === 1'b1 : dis === 1'b1;
      end
      repeat (4 * 1024 + WAIT_LIMIT) @(negedge clk);
    join_any
    disable fork;
    watching = 1'b0;
  endtask

  task automatic run_reset_case(input real celsius);
    bit seen, reached;
    point_t point;
    temp_c = celsius;
    residue = 0.3;
    alert_th = 9'd0;
    alert_clr = 9'd0;
    for (int p = IN_IDLE; p <= LAST_DONE; p++) begin
      point = point_t'(p);
      run(2'd1, seen);
      check({"set_before_", point.name()}, seen && !err && alert === 1'b1 && result != 0,
            $sformatf("result %0d alert %b", result, alert));
      repeat (3) @(negedge clk);
      reach_point(point, reached);
      check({"reach_", point.name()}, reached);
      #(PERIOD / 4) rst_n = 1'b0;
      #5;
      check({"rst_n_clears_", point.name()}, {chg, dis, rst, done, busy, err, count, result, alert} === '0,
            $sformatf("chg dis rst done busy err %b count %0d result %0d alert %b",
                      {chg, dis, rst, done, busy, err}, count, result, alert));
      repeat (2) @(posedge clk);
      #(PERIOD / 4) rst_n = 1'b1;
      repeat (3) @(negedge clk);
      check({"idle_after_", point.name()}, {chg, dis, rst, busy} === '0);
    end
    run(2'd1, seen);
    check("run_after_resets", seen && !err && ends == 4 && result == total() * 16
          && result / 64.0 >= expected(celsius, trim, overshoot()) - 0.25 - MEAN_MARGIN
          && result / 64.0 <= expected(celsius, trim, overshoot()) + 0.25 + MEAN_MARGIN,
          $sformatf("result %0d, sum %0d, expected mean %.4f", result, total(), expected(celsius, trim, overshoot())));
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
    else if (case_name == "averaging") begin
      averaged("avg1", 2'd0, 27.0, 0.3);
      averaged("avg4", 2'd1, 27.0, 0.3);
      averaged("avg16", 2'd2, 27.0, 0.3);
      averaged("avg64", 2'd3, 27.0, 0.3);
      averaged("avg16_cold", 2'd2, -20.0, 0.7);
      averaged("avg16_hot", 2'd2, 110.0, 0.5);
    end else if (case_name == "count_top")
      averaged("avg64_top", 2'd3, 27.0, 0.3);
    else if (case_name == "settings")
      settings_case(27.0);
    else if (case_name == "run_err") begin
      run_err("err_first_of_4", 2'd1, 1);
      run_err("err_last_of_4", 2'd1, 4);
      run_err("err_7th_of_16", 2'd2, 7);
    end else if (case_name == "alert") begin
      alert_case("alert4", 2'd1, 27.0);
      alert_case("alert16", 2'd2, 27.0);
    end else if (case_name == "run_reset")
      run_reset_case(27.0);
    else
      $fatal(1, "unknown case %s", case_name);

    check("result_alert_only_when_finished", strays == 0,
          $sformatf("%0d changes without a finished run", strays));
    $display("%0d passed, %0d failed", passed, failures);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
