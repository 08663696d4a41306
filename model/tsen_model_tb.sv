`timescale 1ns / 1ps

module tsen_model_tb;

  localparam real PERIOD = 100.0;
  localparam int  WAIT_LIMIT = 3000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic [4:0] trim = 5'd16;
  real        temp_c = 27.0;
  real        residue = 0.0;
  logic [1:0] avg = 2'd0;
  logic [8:0] alert_th = 9'd511, alert_clr = 9'd0;
  logic [8:0] count;
  logic [14:0] result;
  logic       alert;
  logic       done, busy, err, chg, dis, rst, comp;
  real        vc;

  tsen_model dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // last chg interval of the conversion, which is its CHARGE
  realtime charge_rise, charge_fall;
  real     vc_rise, vc_fall;

  // vc is read 1 ps after the switch edge, once the model has settled it
  always @(posedge chg) begin
    charge_rise = $realtime;
    #0.001 vc_rise = vc;
  end

  always @(negedge chg) begin
    charge_fall = $realtime;
    #0.001 vc_fall = vc;
  end

  // phase of the first trip of a job, the PREDISCHARGE one: the delay from the fall of comp
  // to the next rising clock edge, in clock periods
  realtime trip_time;
  real     trip_phase = -1.0;
  bit      trip_open = 1'b0;

  always @(negedge comp)
    if (trip_phase < 0.0 && !trip_open) begin
      trip_time = $realtime;
      trip_open = 1'b1;
    end

  always @(posedge clk)
    if (trip_open) begin
      trip_phase = ($realtime - trip_time) / PERIOD;
      trip_open  = 1'b0;
    end

  task automatic clear_charge;
    charge_rise = -1.0;
    charge_fall = -1.0;
    vc_rise     = 0.0;
    vc_fall     = 0.0;
  endtask

  task automatic power_up(input real temperature, input int code, input real start_residue);
    @(negedge clk);
    rst_n   = 1'b0;
    start   = 1'b0;
    temp_c  = temperature;
    trim    = 5'(code);
    residue = start_residue;
    trip_phase = -1.0;
    trip_open = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
  endtask

  // cycles are rising edges from start (or the last done) up to this done
  task automatic run(input int job, input int total, input bit hold);
    int index, cycles;
    index  = 0;
    cycles = 0;
    clear_charge;
    start = 1'b1;
    while (index < total) begin
      @(posedge clk);
      #1;
      cycles++;
      if (!hold) start = 1'b0;
      if (done) begin
        $display("conversion %0d %0d count %0d err %0d cycles %0d charge %0.3f %0.3f vc %0.9f %0.9f phase %0.6f",
                 job, index, count, err, cycles, charge_rise, charge_fall, vc_rise, vc_fall, trip_phase);
        index++;
        cycles = 0;
        clear_charge;
        if (index == total) start = 1'b0;
      end
      if (cycles > WAIT_LIMIT)
        $fatal(1, "tsen_model_tb: job %0d: no done within %0d cycles", job, WAIT_LIMIT);
    end
    @(negedge clk);
    if (busy)
      $fatal(1, "tsen_model_tb: job %0d: still busy after the last done", job);
  endtask

  // K conversions in the controller's own averaged mode, start pulsed once. A conversion has
  // ended where dis falls with chg low, since the end of PREDISCHARGE raises chg on that edge.
  task automatic average(input int job, input int total);
    int index, cycles, since, limit;
    logic dis_before;
    index  = 0;
    cycles = 0;
    since  = 0;
    limit  = total * WAIT_LIMIT;
    dis_before = dis;
    start = 1'b1;
    while (!done) begin
      @(posedge clk);
      #1;
      cycles++;
      since++;
      start = 1'b0;
      if (dis_before && !dis && !chg) begin
        $display("single %0d %0d count %0d cycles %0d", job, index, count, since);
        index++;
        since = 0;
      end
      dis_before = dis;
      if (cycles > limit)
        $fatal(1, "tsen_model_tb: job %0d: no done within %0d cycles", job, limit);
    end
    $display("average %0d %0d result %0d err %0d cycles %0d phase %0.6f",
             job, total, result, err, cycles, trip_phase);
    @(negedge clk);
    if (busy)
      $fatal(1, "tsen_model_tb: job %0d: still busy after done", job);
  endtask

  initial begin
    string path, line, kind, extra;
    int handle, fields, job, line_number, code, total;
    real temperature, third, fourth, fifth;

    if (!$value$plusargs("jobs=%s", path))
      $fatal(1, "tsen_model_tb: no job list, give +jobs=PATH");
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "tsen_model_tb: no job list at %s", path);

    // "convert TEMP CODE RESIDUE" pulses start once, "continuous TEMP CODE N" holds it for N,
    // "average TEMP CODE K RESIDUE" runs K conversions with avg set
    job = 0;
    line_number = 0;
    while (!$feof(handle)) begin
      line = "";
      if ($fgets(line, handle) == 0) break;
      line_number++;
      kind = "";
      fields = $sscanf(line, "%s %f %f %f %f %s", kind, temperature, third, fourth, fifth, extra);
      if (fields <= 0) continue;
      if (fields != (kind == "average" ? 5 : 4) || third != $floor(third) || third < 0 || third > 31)
        $fatal(1, "tsen_model_tb: %s:%0d: 'kind temp code value' or 'average temp code k residue' expected",
               path, line_number);
      code = int'(third);
      if (kind == "convert") begin
        if (fourth < 0.0 || fourth >= 1.0)
          $fatal(1, "tsen_model_tb: %s:%0d: residue %f outside 0 to 1", path, line_number, fourth);
        power_up(temperature, code, fourth);
        run(job, 1, 1'b0);
      end else if (kind == "continuous") begin
        if (fourth < 1 || fourth != $floor(fourth))
          $fatal(1, "tsen_model_tb: %s:%0d: bad number of conversions", path, line_number);
        power_up(temperature, code, 0.0);
        run(job, int'(fourth), 1'b1);
      end else if (kind == "average") begin
        if (fourth != 1 && fourth != 4 && fourth != 16 && fourth != 64)
          $fatal(1, "tsen_model_tb: %s:%0d: %f conversions, 1, 4, 16 or 64 expected", path, line_number, fourth);
        if (fifth < 0.0 || fifth >= 1.0)
          $fatal(1, "tsen_model_tb: %s:%0d: residue %f outside 0 to 1", path, line_number, fifth);
        total = int'(fourth);
        power_up(temperature, code, fifth);
        avg = total == 1 ? 2'd0 : total == 4 ? 2'd1 : total == 16 ? 2'd2 : 2'd3;
        average(job, total);
        avg = 2'd0;
      end else
        $fatal(1, "tsen_model_tb: %s:%0d: unknown job %s", path, line_number, kind);
      job++;
    end
    $fclose(handle);
    $display("end %0d", job);
    $finish(0);
  end

endmodule
