`timescale 1ns/1fs

module euclase_run;

  logic       rst_n, reg_we;
  logic [2:0] reg_addr;
  logic [7:0] reg_wdata;
  wire  [7:0] reg_rdata;
  wire        lock, cal_done, cal_fail, lol;

  euclase_model model (.rst_n(rst_n), .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
                       .reg_rdata(reg_rdata), .lock(lock), .cal_done(cal_done),
                       .cal_fail(cal_fail), .lol(lol));

  localparam logic [7:0] ENABLE = 8'h01, STANDBY = 8'h02, AUTO_RECAL = 8'h04, SKIP_CAL = 8'h20;
  logic [7:0] base;

  string scenario;
  real   run_us, settle_us, standby_us, after_us, step_ps;
  int    band, trim, cycles;
  logic  given_codes, full_standby;
  real   t_start;

  task automatic event_line(input string name);
    $display("event %s %.4f", name, $realtime);
  endtask

  // a named write is logged as it is put on the port, half a cycle before the logic takes it
  task automatic write(input logic [2:0] addr, input logic [7:0] data, input string name = "");
    @(negedge model.ref_buf);
    reg_addr = addr;
    reg_wdata = data;
    reg_we = 1'b1;
    if (name != "") event_line(name);
    @(negedge model.ref_buf);
    reg_we = 1'b0;
  endtask

  task automatic hold_until(input real t_ns);
    if (t_ns > $realtime) #(t_ns - $realtime);
  endtask

  // lock, or give up at the deadline
  task automatic wait_lock(input real deadline_ns);
    fork
      wait (lock === 1'b1);
      hold_until(deadline_ns);
    join_any
    disable fork;
  endtask

  always @(lock)
    if (lock === 1'b1) begin
      event_line("lock_rise");
      $display("codes %.4f %0d %0d %0d %.6f", $realtime, model.band, model.trim, model.msel + 4, model.vctrl);
    end else if (lock === 1'b0)
      event_line("lock_fall");
  always @(posedge cal_done) event_line("cal_done");
  always @(posedge cal_fail) event_line("cal_fail");
  always @(posedge lol) event_line("lol");

  function automatic real plus_real(input string name, input real fallback);
    real value;
    if (!$value$plusargs({name, "=%g"}, value)) value = fallback;
    return value;
  endfunction

  initial begin
    rst_n = 1'b0;
    reg_we = 1'b0;
    reg_addr = 3'd0;
    reg_wdata = 8'd0;
    if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "model error: no +scenario=NAME");
    run_us = plus_real("run_us", 60.0);
    settle_us = plus_real("settle_us", 3.0);
    standby_us = plus_real("standby_us", 10000.0);
    after_us = plus_real("after_us", 8.0);
    step_ps = plus_real("step_ps", 500.0);
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 100;
    given_codes = $value$plusargs("band=%d", band) && $value$plusargs("trim=%d", trim);
    full_standby = $test$plusargs("full_standby");
    wait (model.ready);

    // power-on reset, released between reference edges
    #(3.0 * model.ref_period_s * 1.0e9);
    rst_n = 1'b1;
    t_start = $realtime;
    event_line("reset_release");

    // the logic releases its own reset two reference cycles later
    repeat (4) @(posedge model.ref_buf);
    write(3'd1, model.m[7:0]);

    if (scenario == "coldstart") begin
      write(3'd0, ENABLE | AUTO_RECAL, "enable");
      hold_until(t_start + run_us * 1.0e3);

    end else if (scenario == "relock") begin
      // held codes given: the logic skips its calibration and holds them
      if (given_codes) begin
        write(3'd2, band[7:0]);
        write(3'd3, trim[7:0]);
        base = ENABLE | AUTO_RECAL | SKIP_CAL;
      end else
        base = ENABLE | AUTO_RECAL;
      write(3'd0, base, "enable");
      wait_lock(t_start + run_us * 1.0e3);
      if (lock !== 1'b1) $fatal(1, "model error: no lock before standby");
      #(settle_us * 1.0e3);
      write(3'd0, base | STANDBY, "standby");

      // the reference pauses inside a long standby, where nothing but the
      // filter's droop moves; the droop is taken over the whole time
      if (!full_standby && standby_us > 4.0) begin
        #(1.0e3);
        model.ref_pause = 1'b1;
        #((standby_us - 2.0) * 1.0e3);
        model.ref_pause = 1'b0;
        #(1.0e3);
      end else
        #(standby_us * 1.0e3);
      write(3'd0, base, "wake");
      #(after_us * 1.0e3);

    end else if (scenario == "step") begin
      if (given_codes) begin
        write(3'd2, band[7:0]);
        write(3'd3, trim[7:0]);
        write(3'd0, ENABLE | SKIP_CAL, "enable");
      end else
        write(3'd0, ENABLE, "enable");
      wait_lock(t_start + run_us * 1.0e3);
      if (lock !== 1'b1) $fatal(1, "model error: no lock before the phase step");
      #(settle_us * 1.0e3);
      // between the detector's pulses and the swap, so the next compare carries the step
      @(posedge model.refin);
      #(0.3 * model.ref_period_s * 1.0e9);
      model.step_phase(step_ps * 1.0e-12);
      event_line("step");
      #((cycles + 2) * model.ref_period_s * 1.0e9);

    end else
      $fatal(1, "model error: unknown scenario %s", scenario);

    $display("assertions %0d", model.assertion_failures());
    $display("result %s %.4f", scenario, $realtime);
    $finish;
  end

endmodule
