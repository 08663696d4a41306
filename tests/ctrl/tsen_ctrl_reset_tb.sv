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
  logic [8:0] alert_th = 9'd511, alert_clr = 9'd0;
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
    logic [14:0] outputs;
    int n = 0;
    outputs = {chg, dis, rst, count, done, busy, err};
    for (int i = 0; i < 15; i++)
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
    if (!during && {chg, dis, rst, count, done, busy, err} !== '0)
      fail($sformatf("%s: outputs %b under rst_n", name, {chg, dis, rst, count, done, busy, err}));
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

  // cycles held in each state before rst_n
  int hold[7] = '{0, 3, 5, 3, 100, 100, 0};
  bit reached;
  state_t state;

  initial begin
    // power-up, every flop unknown
    #10;
    pulse_reset("power-up");

    for (int s = IDLE; s <= DONE; s++) begin
      state = state_t'(s);
      repeat (3) @(negedge clk);
      reach(state, hold[s], reached);
      if (!reached) begin
        fail($sformatf("%s not reached", state.name()));
        rst_n = 1'b0;
        #(PERIOD) rst_n = 1'b1;
        continue;
      end
      pulse_reset(state.name());
    end

    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
