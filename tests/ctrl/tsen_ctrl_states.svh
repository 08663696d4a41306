// included inside a testbench module, whose clk, start, outputs and WAIT_LIMIT these use

typedef enum {IDLE, RESET, PRECHARGE, PREDISCHARGE, CHARGE, DISCHARGE, DONE} state_t;

// the output that is high only in a state
function automatic logic marker(input state_t state);
  case (state)
    RESET:                   return rst;
    PRECHARGE, CHARGE:       return chg;
    PREDISCHARGE, DISCHARGE: return dis;
    DONE:                    return done;
    default:                 return !busy;
  endcase
endfunction

// from IDLE into a state, held there for hold cycles
task automatic reach(input state_t state, input int hold, output bit reached);
  state_t order[6] = '{RESET, PRECHARGE, PREDISCHARGE, CHARGE, DISCHARGE, DONE};
  int step = 0, waited = 0;
  reached = state == IDLE;
  if (reached) return;
  @(negedge clk) start = 1'b1;
  @(negedge clk) start = 1'b0;
  while (waited < WAIT_LIMIT) begin
    if (marker(order[step]) === 1'b1) begin
      if (order[step] == state) break;
      step++;
    end
    @(negedge clk);
    waited++;
  end
  repeat (hold) @(negedge clk);
  reached = waited < WAIT_LIMIT && marker(state) === 1'b1;
endtask
