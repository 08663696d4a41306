`timescale 1ns / 1ps

module tsen_ctrl_tb;

  localparam real PERIOD = 100.0;
  localparam real CAP    = 45e-12;
  localparam real VREF   = 0.40;
  localparam real VDD    = 1.8;
  localparam real VTOP   = 1.5;
  localparam int  WAIT_LIMIT = 1400;

  typedef enum {FOLLOW, STUCK_HIGH, STUCK_LOW} comp_mode_t;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start = 1'b0;
  logic       comp = 1'b0;
  logic       chg, dis, rst, done, busy, err;
  logic [1:0] avg = 2'd0;
  logic [8:0] alert_th = 9'd511, alert_clr = 9'd0;
  logic [8:0] count;
  logic [14:0] result;
  logic       alert;

  tsen_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // integrator and comparator stand-in
  real        vc = 0.0;
  real        iptat = 0.9e-6;
  real        ivbe = 1.0e-6;
  real        comp_delay = 30.0;
  comp_mode_t comp_mode = FOLLOW;
  logic       above = 1'b0;

  always #1 begin
    if (rst)
      vc = vc - vc / 20.0;
    else if (chg)
      vc = vc + iptat / CAP * 1e-9;
    else if (dis)
      vc = vc - ivbe / CAP * 1e-9;
    if (vc > VTOP) vc = VTOP;
    if (vc < 0.0)  vc = 0.0;
    above = vc > VREF;
  end

  always @(above or comp_mode)
    case (comp_mode)
      STUCK_HIGH: comp <= 1'b1;
      STUCK_LOW:  comp <= 1'b0;
      default:    comp <= #(comp_delay) above;
    endcase

  // observers
  int chg_run = 0, dis_run = 0, done_run = 0;
  int last_chg = 0, last_dis = 0;
  int rst_pulses = 0;
  int unknowns = 0;
  int bad_busy = 0, bad_done = 0;
  logic watch = 1'b0;
  logic rst_before = 1'b0;

  always @(negedge clk) begin
    if (watch && (^{chg, dis, rst, count, done, busy, err, result, alert} === 1'bx)) unknowns++;
    if (chg) chg_run++;
    else if (chg_run) begin last_chg = chg_run; chg_run = 0; end
    if (dis) dis_run++;
    else if (dis_run) begin last_dis = dis_run; dis_run = 0; end
    if (done) done_run++;
    else if (done_run) begin
      if (done_run != 1) bad_done++;
      done_run = 0;
    end
    if (rst && !rst_before) rst_pulses++;
    rst_before = rst;
    if ((chg || dis || rst) && !busy || done && busy) bad_busy++;
  end

  // bookkeeping
  int passed = 0, failed = 0;

  task automatic check(input string name, input bit ok, input string detail = "");
    if (ok) begin
      passed++;
      $display("pass  %s", name);
    end else begin
      failed++;
      $display("FAIL  %s %s", name, detail);
    end
  endtask

  function automatic real expected();
    return 256.0 * iptat / ivbe;
  endfunction

  function automatic bit near(input int n, input real target);
    return n >= target - 1.0 && n <= target + 1.0;
  endfunction

  // one conversion from IDLE, timed in clock edges from start to DONE
  task automatic convert(output int n, output bit e, output int cycles);
    int waited;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    waited = 0;
    while (!done && waited < WAIT_LIMIT) begin
      @(negedge clk);
      waited++;
    end
    n = count;
    e = err;
    cycles = done ? waited : -1;
  endtask

  task automatic idle(input int cycles);
    repeat (cycles) @(negedge clk);
  endtask

  task automatic settle();
    iptat = 0.9e-6;
    ivbe = 1.0e-6;
    comp_mode = FOLLOW;
    start = 1'b0;
    idle(4);
  endtask

  // run observer
  // A conversion ends in DONE, the one state with every switch open and busy or done high.
  bit in_run = 1'b0;
  int ends = 0, run_dones = 0, busy_gaps = 0, run_sum = 0;

  always @(negedge clk)
    if (in_run) begin
      if (!chg && !dis && !rst && (busy || done)) begin
        ends++;
        run_sum += count;
      end
      if (done) run_dones++;
      else if (!busy && !run_dones) busy_gaps++;
    end

  task automatic run(input logic [1:0] setting, output bit seen);
    int waited = 0;
    avg = setting;
    ends = 0;
    run_dones = 0;
    busy_gaps = 0;
    run_sum = 0;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    in_run = 1'b1;
    while (!done && waited < (1 << (2 * setting)) * 1024 + WAIT_LIMIT) begin
      @(negedge clk);
      waited++;
    end
    seen = done;
    idle(20);
    in_run = 1'b0;
  endtask

  int n, cycles, counts[$], lowest, highest, waited, mean;
  bit e, seen;
  real sum;
  logic [14:0] result_before;

  initial begin
    // reset with no clock edge yet
    rst_n = 1'b0;
    #10;
    if (^{chg, dis, rst, count, done, busy, err, result, alert} === 1'bx) unknowns++;
    check("reset_known", unknowns == 0 && {chg, dis, rst, count, done, busy, err, result, alert} == '0);
    #(3 * PERIOD) rst_n = 1'b1;
    watch = 1'b1;
    idle(4);

    // from vc at 0 V
    vc = 0.0;
    convert(n, e, cycles);
    check("convert_from_0v", near(n, expected()) && !e,
          $sformatf("count %0d err %0b, expected %.2f", n, e, expected()));
    check("charge_256", last_chg == 256, $sformatf("chg held %0d cycles", last_chg));
    check("count_is_dis_cycles", last_dis == n, $sformatf("dis held %0d cycles, count %0d", last_dis, n));
    check("cycles_in_limit", cycles > 0 && cycles <= 1023, $sformatf("%0d cycles", cycles));
    idle(1);
    check("count_held", count == n && !done && !busy);

    // from vc at VDD
    settle();
    vc = VDD;
    convert(n, e, cycles);
    check("convert_from_vdd", near(n, expected()) && !e,
          $sformatf("count %0d err %0b", n, e));

    // another ratio, hot end
    settle();
    iptat = 1.05e-6;
    ivbe = 0.70e-6;
    convert(n, e, cycles);
    check("convert_hot", near(n, expected()) && !e && cycles <= 1023,
          $sformatf("count %0d err %0b expected %.2f cycles %0d", n, e, expected(), cycles));

    // single conversions over a spread of ratios, to show the overshoot cancels
    sum = 0.0;
    for (int k = 0; k < 10; k++) begin
      settle();
      iptat = 0.7e-6 + k * 0.0437e-6;
      vc = k[0] ? VDD : 0.0;
      convert(n, e, cycles);
      sum += n - expected();
      if (e || !near(n, expected())) sum += 100.0;
    end
    check("single_mean_error", sum / 10.0 > -0.3 && sum / 10.0 < 0.3, $sformatf("mean error %.3f codes", sum / 10.0));

    // continuous mode, residue carries over
    settle();
    iptat = 0.903e-6;
    counts = {};
    rst_pulses = 0;
    @(negedge clk) start = 1'b1;
    for (int k = 0; k < 17; k++) begin
      waited = 0;
      @(negedge clk);
      while (!done && waited < WAIT_LIMIT) begin
        @(negedge clk);
        waited++;
      end
      counts.push_back(!done ? -1 : err ? -2 : int'(count));
    end
    @(negedge clk) start = 1'b0;
    sum = 0.0;
    lowest = 511;
    highest = -2;
    foreach (counts[k]) begin
      if (k > 0) sum += counts[k];
      if (counts[k] < lowest) lowest = counts[k];
      if (counts[k] > highest) highest = counts[k];
    end
    check("continuous_counts", lowest >= expected() - 1.0 && highest <= expected() + 1.0,
          $sformatf("min %0d max %0d expected %.2f", lowest, highest, expected()));
    check("continuous_mean", sum / 16.0 > expected() - 0.1 && sum / 16.0 < expected() + 0.1,
          $sformatf("mean %.3f expected %.3f", sum / 16.0, expected()));
    check("continuous_no_reset", rst_pulses == 1, $sformatf("%0d reset pulses", rst_pulses));
    wait (done);
    idle(2);
    check("continuous_stops", !busy && !chg && !dis && !rst);

    // precharge timeout, vc stuck low
    settle();
    iptat = 0.0;
    vc = 0.0;
    convert(n, e, cycles);
    check("precharge_timeout", e && n == 0 && cycles == 16 + 400,
          $sformatf("err %0b count %0d cycles %0d", e, n, cycles));

    // predischarge timeout, comp stuck high
    settle();
    comp_mode = STUCK_HIGH;
    convert(n, e, cycles);
    check("predischarge_timeout", e && n == 0 && cycles == 16 + 4 + 64,
          $sformatf("err %0b count %0d cycles %0d", e, n, cycles));

    // comp already low when discharge begins
    settle();
    fork
      convert(n, e, cycles);
      begin
        @(posedge dis);
        @(posedge chg);
        comp_mode = STUCK_LOW;
      end
    join
    check("low_at_discharge", e && n == 1, $sformatf("err %0b count %0d", e, n));

    // count saturates at 511
    settle();
    ivbe = 0.4e-6;
    convert(n, e, cycles);
    check("count_511", e && n == 511 && cycles <= 1023, $sformatf("err %0b count %0d cycles %0d", e, n, cycles));

    // conversion limit at cycle 1023
    settle();
    iptat = 0.47e-6;
    ivbe = 0.2e-6;
    vc = 0.0;
    convert(n, e, cycles);
    check("cycle_1023", e && n < 511 && cycles == 1023, $sformatf("err %0b count %0d cycles %0d", e, n, cycles));

    // after an error, continuous mode starts over from RESET
    settle();
    rst_pulses = 0;
    comp_mode = STUCK_HIGH;
    @(negedge clk) start = 1'b1;
    wait (done);
    idle(2);
    check("error_then_reset", err && rst, $sformatf("err %0b rst %0b", err, rst));
    comp_mode = FOLLOW;
    wait (done);
    @(negedge clk) start = 1'b0;
    check("error_then_recovers", !err && near(count, expected()) && rst_pulses == 2,
          $sformatf("err %0b count %0d resets %0d", err, count, rst_pulses));
    idle(2);

    // rst_n during CHARGE
    settle();
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    wait (dis);
    @(posedge chg);
    idle(100);
    #(PERIOD / 4) rst_n = 1'b0;
    #5;
    check("async_reset_opens", !chg && !dis && !rst && !busy && !done);
    idle(3);
    @(posedge clk) #(PERIOD / 4) rst_n = 1'b1;
    idle(3);
    check("async_reset_idle", !chg && !dis && !rst && !busy);
    convert(n, e, cycles);
    check("after_async_reset", near(n, expected()) && !e, $sformatf("count %0d err %0b", n, e));

    // a run of four, result in 1/64 code
    settle();
    iptat = 0.903e-6;
    run(2'd1, seen);
    check("run_done_once", seen && run_dones == 1 && ends == 4 && !err && busy_gaps == 0,
          $sformatf("done %0d times after %0d conversions, err %0b, busy low %0d cycles", run_dones, ends, err, busy_gaps));
    check("run_result", result == run_sum * 16, $sformatf("result %0d, sum %0d", result, run_sum));
    check("run_mean", result / 64.0 > expected() - 0.3 && result / 64.0 < expected() + 0.3,
          $sformatf("mean %.4f expected %.3f", result / 64.0, expected()));

    // alert at alert_th and below alert_clr
    mean = result[14:6];
    alert_th = 9'(mean);
    run(2'd1, seen);
    check("alert_at_th", seen && result[14:6] == mean && alert, $sformatf("mean %0d alert %b", result[14:6], alert));
    alert_th = 9'(mean + 1);
    alert_clr = 9'(mean);
    run(2'd1, seen);
    check("alert_held_at_clr", seen && result[14:6] == mean && alert, $sformatf("mean %0d alert %b", result[14:6], alert));
    alert_th = 9'd0;
    alert_clr = 9'd0;
    run(2'd1, seen);
    result_before = result;

    // avg and alert levels latched at start
    fork
      run(2'd1, seen);
      begin
        wait (in_run);
        wait (ends >= 1 || !in_run);
        avg = 2'd0;
        alert_th = 9'd511;
        alert_clr = 9'd511;
      end
    join
    check("avg_latched", seen && run_dones == 1 && ends == 4 && result == run_sum * 16 && alert,
          $sformatf("done after %0d conversions, result %0d, sum %0d, alert %b", ends, result, run_sum, alert));

    // an err in the second conversion ends the run and keeps result and alert
    alert_th = 9'd511;
    alert_clr = 9'd511;
    result_before = result;
    iptat = 0.95e-6;
    fork
      run(2'd1, seen);
      begin
        wait (in_run);
        wait (ends >= 1 || !in_run);
        comp_mode = STUCK_HIGH;
      end
    join
    check("run_err", seen && err && run_dones == 1 && ends == 2 && count == 511,
          $sformatf("err %0b, done %0d times after %0d conversions, count %0d", err, run_dones, ends, count));
    check("run_err_keeps", result == result_before && alert, $sformatf("result %0d before %0d alert %b", result, result_before, alert));
    check("run_err_stops", !busy && !chg && !dis && !rst);

    // alert falls below alert_clr
    settle();
    iptat = 0.903e-6;
    run(2'd1, seen);
    check("alert_below_clr", seen && !err && result[14:6] < alert_clr && !alert,
          $sformatf("mean %0d alert %b", result[14:6], alert));
    alert_th = 9'd511;
    alert_clr = 9'd0;

    // global observers
    check("no_unknowns", unknowns == 0, $sformatf("%0d cycles with x", unknowns));
    check("done_one_cycle", bad_done == 0, $sformatf("%0d long done pulses", bad_done));
    check("busy_consistent", bad_busy == 0, $sformatf("%0d cycles", bad_busy));

    $display("reset_unknowns = %0d", unknowns);
    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed != 0);
  end

endmodule
