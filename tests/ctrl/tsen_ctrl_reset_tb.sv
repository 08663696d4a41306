`timescale 1ns / 1ps

module tsen_ctrl_reset_tb;

  localparam real PERIOD = 100.0;
  localparam int  WAIT_LIMIT = 1400;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic       comp = 1'b0;
  logic       chg, dis, rst, done, busy, err;
  logic [1:0] avg = 2'd0;
  logic [8:0] alert_th = 9'd0, alert_clr = 9'd0;
  logic [8:0] count;
  logic [14:0] result;
  logic       alert;

  tsen_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // integrator stand-in in whole steps
  int level = 0;

  always @(posedge clk) begin
    if (rst === 1'b1)      level <= 0;
    else if (chg === 1'b1) level <= level + 10;
    else if (dis === 1'b1) level <= level - 10;
  end

  always @(level) comp <= #30 level > 40;

  // bookkeeping
  int unknowns = 0, failures = 0;

  function automatic int unknown_bits();
    logic [30:0] outputs;
    int n = 0;
    outputs = {chg, dis, rst, count, done, busy, err, result, alert};
    for (int i = 0; i < 31; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) n++;
    return n;
  endfunction

  task automatic fail(input string message);
    failures++;
    $display("FAIL  %s", message);
  endtask

  `include "tsen_ctrl_states.svh"

  // rst_n low a quarter period from now, high again a quarter period after a later clock edge
  task automatic pulse_reset(input string name);
    int ahead, during, released;
    ahead = unknown_bits();
    #(PERIOD / 4) rst_n = 1'b0;
    #5;
    during = unknown_bits();
    if (!during && {chg, dis, rst, count, done, busy, err, result, alert} !== '0)
      fail($sformatf("%s: outputs %b under rst_n", name, {chg, dis, rst, count, done, busy, err, result, alert}));
    repeat (2) @(posedge clk);
    #(PERIOD / 4) rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #(PERIOD / 4);
    released = unknown_bits();
    if (!released && (busy || chg || dis || rst))
      fail($sformatf("%s: not idle after rst_n", name));
    unknowns += during + released;
    $display("%-13s unknown outputs %2d before rst_n, %0d under it, %0d after", name, ahead, during, released);
  endtask

  // a finished conversion, so that result and alert (alert_th at 0) are set before rst_n
  task automatic set_result(input string name);
    int waited = 0;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    while (done !== 1'b1 && waited < 4 * WAIT_LIMIT) begin
      @(negedge clk);
      waited++;
    end
    repeat (3) @(negedge clk);
    if (!result || alert !== 1'b1)
      fail($sformatf("%s: result %0d alert %b before rst_n", name, result, alert));
  endtask

  // into the DONE after the first conversion of a run of four, or a state of its third
  task automatic reach_in_run(input state_t state, input int hold, output bit reached);
    int ends = 0, waited = 0;
    bit inside_done;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    while (waited < 4 * WAIT_LIMIT) begin
      inside_done = busy === 1'b1 && {chg, dis, rst} === '0;
      if (inside_done) ends++;
      if (state == DONE ? inside_done : ends == 2 && marker(state) === 1'b1) break;
      @(negedge clk);
      waited++;
    end
    repeat (hold) @(negedge clk);
    reached = waited < 4 * WAIT_LIMIT && (state == DONE ? busy === 1'b1 && {chg, dis, rst} === '0
                                                          : marker(state) === 1'b1);
  endtask

  // cycles held in each state before rst_n
  int hold[7] = '{0, 3, 5, 3, 100, 100, 0};
  state_t in_run[3] = '{DONE, CHARGE, DISCHARGE};
  bit reached;
  state_t state;

  initial begin
    // power-up, every flop unknown
    #10;
    pulse_reset("power-up");

    for (int s = IDLE; s <= DONE; s++) begin
      state = state_t'(s);
      set_result(state.name());
      reach(state, hold[s], reached);
      if (!reached) begin
        fail($sformatf("%s not reached", state.name()));
        rst_n = 1'b0;
        #(PERIOD) rst_n = 1'b1;
        continue;
      end
      pulse_reset(state.name());
    end

    // inside a run of four
    avg = 2'd1;
    foreach (in_run[i]) begin
      state = in_run[i];
      set_result({"run ", state.name()});
      reach_in_run(state, state == DONE ? 0 : 100, reached);
      if (!reached) begin
        fail($sformatf("%s inside a run not reached", state.name()));
        rst_n = 1'b0;
        #(PERIOD) rst_n = 1'b1;
        continue;
      end
      pulse_reset({"run ", state.name()});
    end

    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
