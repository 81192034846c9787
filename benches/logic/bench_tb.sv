`timescale 1ns/1fs

module bench_tb;

  // the bench shortens the bias wait only: the model has no bias to settle
  defparam dut.u_logic.BIAS_WAIT = 20;

  localparam logic [7:0] ENABLE     = 8'h01;
  localparam logic [7:0] STANDBY    = 8'h02;
  localparam logic [7:0] AUTO_RECAL = 8'h04;
  localparam logic [7:0] SKIP_CAL   = 8'h20;

  localparam logic [2:0] CONTROL = 3'd0;
  localparam logic [2:0] M       = 3'd1;
  localparam logic [2:0] BAND    = 3'd2;
  localparam logic [2:0] TRIM    = 3'd3;
  localparam logic [2:0] STATUS  = 3'd4;

  // cold start with the short bias wait is about 1600 cycles
  localparam int COLD_BOUND   = 4000;
  localparam int RELOCK_BOUND = 300;

  logic       rst_n;
  logic       reg_we;
  logic [2:0] reg_addr;
  logic [7:0] reg_wdata;
  wire  [7:0] reg_rdata;
  wire        lock, cal_done, cal_fail, lol;

  euclase_model dut (
    .rst_n     (rst_n),
    .reg_we    (reg_we),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_rdata (reg_rdata),
    .lock      (lock),
    .cal_done  (cal_done),
    .cal_fail  (cal_fail),
    .lol       (lol)
  );

  string case_name;
  int    checks;
  int    lock_rises;
  int    lol_rises;
  int    lock_with_fail;

  task automatic check(input string name, input logic ok, input string detail);
    checks++;
    $display("%s %s: %s", ok ? "PASS" : "FAIL", name, detail);
  endtask

  task automatic cycles(input int n);
    repeat (n) @(posedge dut.ref_buf);
  endtask

  task automatic write(input logic [2:0] addr, input logic [7:0] data);
    @(negedge dut.ref_buf);
    reg_addr  = addr;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge dut.ref_buf);
    reg_we = 1'b0;
  endtask

  task automatic read(input logic [2:0] addr, output logic [7:0] data);
    @(negedge dut.ref_buf);
    reg_addr = addr;
    #1 data = reg_rdata;
  endtask

  // waits for lock or cal_fail, at most bound cycles
  task automatic wait_lock(input int bound, output int waited);
    waited = 0;
    while (lock !== 1'b1 && cal_fail !== 1'b1 && waited < bound) begin
      @(posedge dut.ref_buf);
      waited++;
    end
  endtask

  function automatic real target_hz(input int m);
    return 4.0 * m / dut.ref_period_s;
  endfunction

  // the band nearest the target at vmid
  function automatic int nearest_band(input int m, input real scale);
    int  best;
    real error, best_error;
    best = 0;
    best_error = 1.0e30;
    for (int b = 0; b < 32; b++) begin
      error = scale * dut.f_vmid_table[b] - target_hz(m);
      if (error < 0.0) error = -error;
      if (error < best_error) begin
        best = b;
        best_error = error;
      end
    end
    return best;
  endfunction

  always @(posedge lock) lock_rises++;
  always @(posedge lol) lol_rises++;
  always @(posedge dut.ref_buf) if (lock === 1'b1 && cal_fail === 1'b1) lock_with_fail++;

  // lock held for a while at the right frequency, vctrl inside 1.2-2.1 V
  task automatic locked_checks(input string name, input int m, input int waited);
    logic [7:0] band_read, trim_read;
    real        error_ppm;
    check({name, " lock"}, lock === 1'b1 && cal_fail !== 1'b1,
          $sformatf("lock %b cal_fail %b after %0d cycles", lock, cal_fail, waited));
    cycles(100);
    read(BAND, band_read);
    read(TRIM, trim_read);
    error_ppm = (dut.freq / target_hz(m) - 1.0) * 1.0e6;
    check({name, " held"}, lock === 1'b1 && error_ppm < 1000.0 && error_ppm > -1000.0,
          $sformatf("lock %b, M %0d, band %0d, trim %0d, ring %.2f ppm from %.1f MHz",
                    lock, m, band_read, trim_read, error_ppm, target_hz(m) * 1.0e-6));
    check({name, " vctrl"}, dut.vctrl >= 1.2 && dut.vctrl <= 2.1,
          $sformatf("vctrl %.3f V (1.2-2.1 V)", dut.vctrl));
  endtask

  task automatic cold_start(input string name, input int m, input logic [7:0] control);
    int waited;
    if (m != 8) write(M, 8'(m));
    write(CONTROL, control);
    wait_lock(COLD_BOUND, waited);
    locked_checks(name, m, waited);
  endtask

  // a quick lock from the search's band and the nominal trim, for cases that are not about calibration
  task automatic quick_lock(input string name, input int m, input logic [7:0] control);
    int waited;
    write(M, 8'(m));
    write(BAND, 8'(nearest_band(m, dut.ring_scale)));
    write(TRIM, 8'd7);
    write(CONTROL, control | SKIP_CAL);
    wait_lock(COLD_BOUND, waited);
    check({name, " quick lock"}, lock === 1'b1,
          $sformatf("lock %b after %0d cycles, band %0d", lock, waited, dut.band));
    cycles(50);
  endtask

  // detector held through standby and released on a falling reference edge
  realtime t_ref_fall, t_hold_fall, t_pfd_fall;
  int      pump_in_standby;
  int      pfd_open_in_standby;
  int      pfd_releases;
  int      pfd_misaligned;

  always @(negedge dut.ref_buf) t_ref_fall = $realtime;
  always @(negedge dut.div_hold) t_hold_fall = $realtime;

  always @(negedge dut.pfd_rst) begin
    pfd_releases++;
    if (dut.ref_buf !== 1'b0 || $realtime != t_ref_fall || $realtime - t_hold_fall > 5.5
        || $realtime - t_hold_fall < 4.5)
      pfd_misaligned++;
  end

  always @(posedge dut.up or posedge dut.dn) if (dut.sb === 1'b1) pump_in_standby++;

  // nonoverlap passes mode and preset_sel on as they come, so they may change only at ref's falling edge
  int modes_off_edge;

  always @(dut.mode or dut.preset_sel)
    if (rst_n === 1'b1 && (dut.ref_buf !== 1'b0 || $realtime != t_ref_fall)) modes_off_edge++;
  always @(posedge dut.ref_buf) if (dut.sb === 1'b1 && dut.pfd_rst !== 1'b1) pfd_open_in_standby++;

  task automatic standby_wake(input string name, input int m, input int phase, input logic [7:0] control);
    logic [7:0] band_before, trim_before, band_after, trim_after;
    int         waited, lol_before, releases_before;
    read(BAND, band_before);
    read(TRIM, trim_before);
    lol_before = lol_rises;
    releases_before = pfd_releases;
    dut.start_phase = phase;
    write(CONTROL, control | STANDBY);
    cycles(150);
    check({name, " standby"}, lock !== 1'b1 && dut.sb === 1'b1 && dut.mode == 2'b11,
          $sformatf("lock %b sb %b mode %b", lock, dut.sb, dut.mode));
    write(CONTROL, control);
    wait_lock(RELOCK_BOUND, waited);
    read(BAND, band_after);
    read(TRIM, trim_after);
    check({name, " relock"}, lock === 1'b1 && lol_rises == lol_before && lol === 1'b0,
          $sformatf("lock %b after %0d cycles from wake, lol rises %0d", lock, waited, lol_rises - lol_before));
    check({name, " codes"}, band_after == band_before && trim_after == trim_before && cal_done === 1'b1,
          $sformatf("band %0d -> %0d, trim %0d -> %0d", band_before, band_after, trim_before, trim_after));
    check({"s5 ", name}, pfd_releases == releases_before + 1 && pfd_misaligned == 0
          && pump_in_standby == 0 && pfd_open_in_standby == 0,
          $sformatf("%0d release(s), %0d off the falling edge, %0d pump pulses and %0d open detector cycles in standby",
                    pfd_releases - releases_before, pfd_misaligned, pump_in_standby, pfd_open_in_standby));
  endtask

  // a phase kick after lock must set lol, then lock comes back
  task automatic kick(input string name, input real step_s);
    int waited;
    write(STATUS, 8'h08);
    check({name, " lol cleared"}, lol === 1'b0, $sformatf("lol %b after writing 1", lol));
    @(posedge dut.refin);
    #3;
    dut.step_phase(step_s);
    waited = 0;
    while (lol !== 1'b1 && waited < 20) begin
      @(posedge dut.ref_buf);
      waited++;
    end
    check({name, " lol"}, lol === 1'b1 && lock !== 1'b1,
          $sformatf("lol %b lock %b %0d cycles after a %.1f ns kick", lol, lock, waited, step_s * 1.0e9));
    wait_lock(COLD_BOUND, waited);
    check({name, " relock"}, lock === 1'b1, $sformatf("lock %b after %0d cycles", lock, waited));
    cycles(20);
  endtask

  initial begin
    int         m, point, waited, edge_band;
    real        scale, offset, mid, best, align;
    logic [7:0] value;

    checks         = 0;
    lock_rises     = 0;
    lol_rises      = 0;
    lock_with_fail = 0;
    pfd_releases   = 0;
    pfd_misaligned = 0;
    pump_in_standby = 0;
    pfd_open_in_standby = 0;
    modes_off_edge = 0;
    t_ref_fall     = 0.0;
    t_hold_fall    = 0.0;
    rst_n          = 1'b0;
    reg_we         = 1'b0;
    reg_addr       = 3'd0;
    reg_wdata      = 8'd0;
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no +case=NAME");
    if (!$value$plusargs("m=%d", m)) m = 8;
    if (!$value$plusargs("scale=%g", scale)) scale = 1.0;
    if (!$value$plusargs("point=%d", point)) point = 0;
    if (!$value$plusargs("offset=%g", offset)) offset = 0.0;

    wait (dut.ready);
    #33;
    rst_n = 1'b1;
    cycles(4);

    if (case_name == "r2_scale") begin
      // slow and fast rings at the ends of the range must still lock
      dut.ring_scale = scale;
      cold_start($sformatf("r2 scale %.2f M %0d", scale, m), m, ENABLE | AUTO_RECAL);

    end else if (case_name == "r2_unreachable") begin
      dut.ring_scale = scale;
      if (m != 8) write(M, 8'(m));
      write(CONTROL, ENABLE | AUTO_RECAL);
      wait_lock(COLD_BOUND, waited);
      cycles(200);
      check($sformatf("r2 scale %.2f M %0d cal_fail", scale, m), cal_fail === 1'b1 && lock_rises == 0,
            $sformatf("cal_fail %b after %0d cycles, lock rises %0d, band %0d", cal_fail, waited, lock_rises,
                      dut.band));

    end else if (case_name == "band_edge") begin
      // ring scaled so the target sits at the midpoint of two bands, then 0.1 % either side
      best = 1.0e30;
      edge_band = 0;
      for (int b = 0; b < 31; b++) begin
        mid = 0.5 * (dut.f_vmid_table[b] + dut.f_vmid_table[b + 1]);
        if ((mid - target_hz(m)) * (mid - target_hz(m)) < best) begin
          best = (mid - target_hz(m)) * (mid - target_hz(m));
          edge_band = b;
        end
      end
      mid = 0.5 * (dut.f_vmid_table[edge_band] + dut.f_vmid_table[edge_band + 1]);
      dut.ring_scale = target_hz(m) / mid * (1.0 + 0.001 * point);
      cold_start($sformatf("band edge %0d/%0d M %0d point %0d", edge_band, edge_band + 1, m, point), m,
                 ENABLE | AUTO_RECAL);
      check($sformatf("band edge %0d/%0d M %0d point %0d band", edge_band, edge_band + 1, m, point),
            dut.band == 5'(edge_band) || dut.band == 5'(edge_band + 1),
            $sformatf("band %0d, scale %.5f", dut.band, dut.ring_scale));

    end else if (case_name == "m_change") begin
      cold_start("m 4 to 8 first", 4, ENABLE | AUTO_RECAL);
      write(M, 8'd8);
      cycles(5);
      wait_lock(COLD_BOUND, waited);
      locked_checks("m 4 to 8 after", 8, waited);
      read(M, value);
      check("m 4 to 8 msel", dut.msel == 3'd4 && value == 8'd8, $sformatf("msel %0d, M %0d", dut.msel, value));

    end else if (case_name == "r7_standby") begin
      // wake with auto_recal on over cml_div4's start phases: no loss of lock, codes kept, relock
      quick_lock($sformatf("r7 M %0d", m), m, ENABLE | AUTO_RECAL);
      for (int phase = 0; phase < 4; phase += (m == 8 ? 1 : 2))
        standby_wake($sformatf("r7 M %0d phase %0d", m, phase), m, phase, ENABLE | AUTO_RECAL | SKIP_CAL);

    end else if (case_name == "s1_kick") begin
      quick_lock("s1 kick", 8, ENABLE);
      kick("s1 kick lagging", 2.0e-9);
      kick("s1 kick leading", -2.0e-9);

    end else if (case_name == "s1_offset") begin
      // offset charge of either sign leaves a static error, and lock must still be declared
      dut.q_offset_vlo  = offset;
      dut.q_offset_vmid = offset;
      dut.q_offset_vhi  = offset;
      quick_lock($sformatf("s1 offset %.0f fC", offset * 1.0e15), 8, ENABLE);
      cycles(100);
      check($sformatf("s1 offset %.0f fC error", offset * 1.0e15),
            lock === 1'b1 && dut.error_s * offset < 0.0 && (dut.error_s > 100.0e-12 || dut.error_s < -100.0e-12),
            $sformatf("lock %b, residual error %.1f ps", lock, dut.error_s * 1.0e12));

    end else if (case_name == "s2_m_in_standby") begin
      quick_lock("s2", 8, ENABLE | AUTO_RECAL);
      write(CONTROL, ENABLE | AUTO_RECAL | STANDBY);
      cycles(50);
      write(M, 8'd6);
      cycles(50);
      check("s2 msel frozen", dut.msel == 3'd4, $sformatf("msel %0d during standby", dut.msel));
      write(CONTROL, ENABLE | AUTO_RECAL);
      wait_lock(COLD_BOUND, waited);
      locked_checks("s2 after wake", 6, waited);

    end else if (case_name == "s3_skew") begin
      // the logic's rising edge moved onto fdiv's edge and beyond, with reference jitter: lock must hold
      quick_lock("s3", 8, ENABLE);
      align = 0.0;
      for (int k = 0; k < 16; k++) begin
        @(dut.compared);
        align += dut.error_s / 16.0;
      end
      dut.ref_jitter_s = 10.0e-12;
      for (int k = 0; k < 9; k++) begin
        real skew;
        int  lol_before;
        skew = k < 6 ? (align > 0.0 ? align : 0.0) + k * 2.0e-12 : k == 6 ? 0.5e-9 : k == 7 ? 2.0e-9 : 4.0e-9;
        @(posedge dut.refin);
        #2 dut.ref_skew_s = skew;
        lol_before = lol_rises;
        cycles(300);
        check($sformatf("s3 skew %.3f ns", skew * 1.0e9), lock === 1'b1 && lol_rises == lol_before,
              $sformatf("lock %b, lol rises %0d over 300 cycles with 10 ps rms jitter, fdiv %.1f ps after refin",
                        lock, lol_rises - lol_before, align * 1.0e12));
      end

    end else if (case_name == "acq_timeout") begin
      // a band far from the target: two acquisition timeouts, then cal_fail and never lock
      write(BAND, 8'd0);
      write(TRIM, 8'd7);
      write(CONTROL, ENABLE | SKIP_CAL);
      wait_lock(3 * 1600 + 500, waited);
      check("acquisition timeout cal_fail", cal_fail === 1'b1 && lock_rises == 0 && waited > 2 * 1600,
            $sformatf("cal_fail %b after %0d cycles, lock rises %0d", cal_fail, waited, lock_rises));
      cycles(20);
      check("acquisition timeout parked", dut.mode == 2'b00 && dut.preset_sel == 2'b01 && dut.pfd_rst === 1'b1,
            $sformatf("mode %b ps %b pfd_rst %b", dut.mode, dut.preset_sel, dut.pfd_rst));

    end else if (case_name == "lol_recal") begin
      // with auto_recal a loss of lock runs the search and trim again
      quick_lock("lol recal", 8, ENABLE | AUTO_RECAL);
      write(CONTROL, ENABLE | AUTO_RECAL);
      write(STATUS, 8'h08);
      check("lol recal cleared", lol === 1'b0, $sformatf("lol %b after writing 1", lol));
      @(posedge dut.refin);
      #3 dut.step_phase(3.0e-9);
      waited = 0;
      while (cal_done !== 1'b0 && waited < 20) begin
        @(posedge dut.ref_buf);
        waited++;
      end
      check("lol recal restart", lol === 1'b1 && lock !== 1'b1 && cal_done === 1'b0,
            $sformatf("lol %b lock %b cal_done %b %0d cycles after a 3 ns kick", lol, lock, cal_done, waited));
      wait_lock(COLD_BOUND, waited);
      locked_checks("lol recal after", 8, waited);

    end else if (case_name == "overrides") begin
      // band_override keeps the written band and still trims, and both overrides skip search and trim
      write(BAND, 8'(nearest_band(8, 1.0)));
      write(CONTROL, ENABLE | AUTO_RECAL | 8'h08);
      wait_lock(COLD_BOUND, waited);
      check("overrides band only", lock === 1'b1 && dut.band == 5'(nearest_band(8, 1.0)) && waited < 1200,
            $sformatf("lock %b after %0d cycles, band %0d trim %0d", lock, waited, dut.band, dut.trim));
      write(BAND, 8'(nearest_band(7, 1.0)));
      write(TRIM, 8'd5);
      write(CONTROL, ENABLE | AUTO_RECAL | 8'h18);
      write(M, 8'd7);
      cycles(5);
      wait_lock(COLD_BOUND, waited);
      check("overrides band and trim", lock === 1'b1 && dut.band == 5'(nearest_band(7, 1.0)) && dut.trim == 4'd5
            && waited < 300,
            $sformatf("lock %b after %0d cycles, band %0d trim %0d", lock, waited, dut.band, dut.trim));
      locked_checks("overrides M 7", 7, waited);

    end else begin
      $fatal(1, "unknown case %s", case_name);
    end

    check({case_name, " model assertions"}, dut.assertion_failures() == 0 && lock_with_fail == 0,
          $sformatf("%0d model assertion failures, %0d cycles with lock and cal_fail", dut.assertion_failures(),
                    lock_with_fail));
    check({case_name, " modes at falling edges"}, modes_off_edge == 0,
          $sformatf("%0d changes of mode or preset_sel away from ref's falling edge", modes_off_edge));
    $display("done %s: %0d checks", case_name, checks);
    $finish;
  end

endmodule
