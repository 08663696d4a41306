`timescale 1ns / 1ps

module tsen_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       comp,
  input  logic [1:0] avg,
  input  logic [8:0] alert_th,
  input  logic [8:0] alert_clr,
  output logic       chg,
  output logic       dis,
  output logic       rst,
  output logic [8:0] count,
  output logic       done,
  output logic       busy,
  output logic       err,
  output logic [14:0] result,
  output logic       alert
);

  typedef enum logic [2:0] {
    IDLE         = 3'd0,
    RESET        = 3'd1,
    PRECHARGE    = 3'd2,
    PREDISCHARGE = 3'd3,
    CHARGE       = 3'd4,
    DISCHARGE    = 3'd5,
    DONE         = 3'd6
  } state_t;

  localparam int RESET_CYCLES       = 16;
  localparam int PRECHARGE_LIMIT    = 400;
  localparam int PRECHARGE_HIGH     = 4;
  localparam int PREDISCHARGE_LIMIT = 64;
  localparam int CHARGE_CYCLES      = 256;
  localparam int COUNT_LIMIT        = 511;
  localparam int CONVERSION_LIMIT   = 1023;

  state_t      state, next;
  logic [1:0]  sync;
  logic [8:0]  timer;
  logic [9:0]  cycle;
  logic [1:0]  high_run;
  logic        fault;

  // run of K = 4^avg conversions
  logic [1:0]  avg_run;
  logic [8:0]  alert_th_run, alert_clr_run;
  logic [5:0]  converted;
  logic [14:0] sum;
  logic        run_end;

  // comparator synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], comp};

  // PREDISCHARGE and DISCHARGE must both end on this one signal, so that
  // the comparator delay and the synchroniser latency cancel in the count.
  wire tripped = !sync[1];

  wire last_discharge = timer == 9'(COUNT_LIMIT - 1) || cycle == 10'(CONVERSION_LIMIT);

  // The K-th good conversion or any err ends a run; until then DONE leads straight back to
  // CHARGE, so each conversion starts where the last one ended.
  wire [5:0] last_of_run = 6'((1 << (2 * avg_run)) - 1);
  wire       starting    = (state == IDLE || state == DONE && run_end) && next != IDLE;

  // next state
  always_comb begin
    next  = state;
    fault = 1'b0;
    case (state)
      IDLE:
        if (start) next = RESET;
      RESET:
        if (timer == 9'(RESET_CYCLES - 1)) next = PRECHARGE;
      PRECHARGE:
        if (!tripped && high_run == 2'(PRECHARGE_HIGH - 1)) next = PREDISCHARGE;
        else if (timer == 9'(PRECHARGE_LIMIT - 1)) begin
          next  = DONE;
          fault = 1'b1;
        end
      PREDISCHARGE:
        if (tripped) next = CHARGE;
        else if (timer == 9'(PREDISCHARGE_LIMIT - 1)) begin
          next  = DONE;
          fault = 1'b1;
        end
      CHARGE:
        if (timer == 9'(CHARGE_CYCLES - 1)) next = DISCHARGE;
      DISCHARGE:
        if (tripped || last_discharge) begin
          next  = DONE;
          fault = last_discharge || timer == 9'd0;
        end
      DONE:
        if (!run_end)   next = CHARGE;
        else if (!start) next = IDLE;
        else if (err)   next = RESET;
        else            next = CHARGE;
      default:
        next = IDLE;
    endcase
  end

  // sequencer and timers
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state    <= IDLE;
      timer    <= '0;
      cycle    <= '0;
      high_run <= '0;
    end else begin
      state    <= next;
      timer    <= next == state && state != IDLE ? timer + 9'd1 : '0;
      if ((state == IDLE || state == DONE) && next != IDLE)
        cycle <= 10'd1;
      else if (state != IDLE && cycle != 10'(CONVERSION_LIMIT))
        cycle <= cycle + 10'd1;
      high_run <= state == PRECHARGE && !tripped ? high_run + 2'd1 : '0;
    end

  // switches and status, all from flops
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      chg  <= 1'b0;
      dis  <= 1'b0;
      rst  <= 1'b0;
      done <= 1'b0;
      busy <= 1'b0;
    end else begin
      chg  <= next == PRECHARGE || next == CHARGE;
      dis  <= next == PREDISCHARGE || next == DISCHARGE;
      rst  <= next == RESET;
      done <= next == DONE && (fault || converted == last_of_run);
      busy <= next != IDLE && !(next == DONE && (fault || converted == last_of_run));
    end

  // result, held until the next conversion ends
  // The count is 0 when the conversion failed before DISCHARGE.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count <= '0;
      err   <= 1'b0;
    end else if (next == DONE && state != DONE) begin
      count <= state == DISCHARGE ? timer + 9'd1 : '0;
      err   <= fault;
    end

  // run settings, latched at the start of each run
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      avg_run       <= '0;
      alert_th_run  <= '0;
      alert_clr_run <= '0;
    end else if (starting) begin
      avg_run       <= avg;
      alert_th_run  <= alert_th;
      alert_clr_run <= alert_clr;
    end

  // sum of the run's counts
  // run_end is also set by reset, so that DONE can only continue a run that was started.
  wire [14:0] total = sum + 15'(timer) + 15'd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      converted <= '0;
      sum       <= '0;
      run_end   <= 1'b1;
    end else if (starting) begin
      converted <= '0;
      sum       <= '0;
      run_end   <= 1'b0;
    end else if (next == DONE && state != DONE) begin
      converted <= converted + 6'd1;
      sum       <= total;
      run_end   <= fault || converted == last_of_run;
    end

  // mean in 1/64 code and the alert, only on a finished run without err
  wire [14:0] mean  = total << (6 - 2 * avg_run);
  wire        finished = state == DISCHARGE && next == DONE && !fault && converted == last_of_run;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      result <= '0;
      alert  <= 1'b0;
    end else if (finished) begin
      result <= mean;
      if (mean[14:6] >= alert_th_run)      alert <= 1'b1;
      else if (mean[14:6] < alert_clr_run) alert <= 1'b0;
    end

endmodule
