`timescale 1ns/1fs

module euclase_model (
  input  logic       rst_n,
  input  logic       reg_we,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic       lock,
  output logic       cal_done,
  output logic       cal_fail,
  output logic       lol
);

  // parameters, from +params=FILE
  real ref_period_s, ref_skew_s, ref_jitter_s;
  real pfd_reset_s, late_after_s, tspc_delay_s;
  real r, c1, c2, cs, ron, r_preset;
  real vlo, vmid, vhi;
  real q_offset_vlo, q_offset_vmid, q_offset_vhi;
  real leak_a, ring_scale, tune_tau_s, wake_start_s, time_step_s, lock_bound_s;
  real seed_value, m_value, start_phase_value;
  real icp_table [0:15];
  real shape_table [0:3];
  real f_vlo_table [0:31];
  real f_vmid_table [0:31];
  real f_vhi_table [0:31];
  real wake_ppm_table [0:7];
  int  seed, m, start_phase;
  localparam real WAKE_STEP_NS = 2.0;
  logic ready;
  logic ref_pause;
  logic lines;

  // blocks
  logic       refin, ref_buf, fdiv, up, dn, late, compared, tick, ring_clk, div4;
  logic [4:0] band;
  logic [3:0] trim;
  logic [2:0] msel;
  logic [1:0] mode, preset_sel, qmode, qpreset;
  logic       toggle, div_hold, pfd_rst, sb;
  real        error_s, i_pump, vctrl, vc1, vcsa, vcsb, freq, wake_ppm;
  real        icp, f_vlo, f_vmid, f_vhi;
  int         filter_failures;

  ref_source u_ref (.ready(ready), .pause(ref_pause), .period_s(ref_period_s), .jitter_s(ref_jitter_s), .seed(seed),
                    .refin(refin));

  pfd u_pfd (.refin(refin), .fdiv(fdiv), .rst(pfd_rst), .reset_s(pfd_reset_s),
             .late_after_s(late_after_s), .skew_s(ref_skew_s), .ref_buf(ref_buf), .up(up), .dn(dn),
             .late(late), .error_s(error_s), .compared(compared));

  charge_pump u_cp (.up(up), .dn(dn), .icp(icp), .vctrl(vctrl), .vlo(vlo), .vmid(vmid), .vhi(vhi),
                    .q_offset_vlo(q_offset_vlo), .q_offset_vmid(q_offset_vmid),
                    .q_offset_vhi(q_offset_vhi), .reset_s(pfd_reset_s), .shape_50ps(shape_table[0]),
                    .shape_100ps(shape_table[1]), .shape_250ps(shape_table[2]), .shape_500ps(shape_table[3]),
                    .i_out(i_pump));

  nonoverlap u_nov (.ref_buf(ref_buf), .mode(mode), .preset_sel(preset_sel), .qmode(qmode),
                    .qpreset(qpreset), .toggle(toggle));

  loop_filter u_lpf (.ready(ready), .qmode(qmode), .qpreset(qpreset), .toggle(toggle),
                     .i_pump(i_pump), .vlo(vlo), .vmid(vmid), .vhi(vhi), .r(r), .c1(c1), .c2(c2),
                     .cs(cs), .ron(ron), .r_preset(r_preset), .leak_a(leak_a),
                     .time_step_s(time_step_s), .ref_period_s(ref_period_s), .vctrl(vctrl), .vc1(vc1), .vcsa(vcsa),
                     .vcsb(vcsb), .tick(tick), .failures(filter_failures));

  ring_vco u_ring (.ready(ready), .sb(sb), .tick(tick), .vctrl(vctrl), .vlo(vlo), .vmid(vmid),
                   .vhi(vhi), .f_vlo(f_vlo), .f_vmid(f_vmid), .f_vhi(f_vhi), .scale(ring_scale),
                   .start_s(wake_start_s), .wake_ppm(wake_ppm), .latency_s(time_step_s), .tune_tau_s(tune_tau_s),
                   .ring_clk(ring_clk), .freq(freq));

  // the ring's measured wake: its error at fixed times after sb falls, straight between them
  function automatic real wake_time_ns(input int k);
    case (k)
      0: return 10.0;
      1: return 20.0;
      2: return 50.0;
      3: return 100.0;
      4: return 200.0;
      5: return 300.0;
      6: return 500.0;
      default: return 1000.0;
    endcase
  endfunction

  function automatic real wake_error(input real t_ns);
    if (t_ns <= wake_time_ns(0)) return wake_ppm_table[0];
    for (int k = 1; k < 8; k++)
      if (t_ns <= wake_time_ns(k))
        return wake_ppm_table[k - 1] + (wake_ppm_table[k] - wake_ppm_table[k - 1])
               * (t_ns - wake_time_ns(k - 1)) / (wake_time_ns(k) - wake_time_ns(k - 1));
    return wake_ppm_table[7];
  endfunction

  initial wake_ppm = 0.0;

  always @(negedge sb)
    if (ready) begin : wake_profile
      real t_fall;
      t_fall = $realtime;
      while (sb === 1'b0 && $realtime - t_fall < wake_time_ns(7)) begin
        wake_ppm = wake_error($realtime - t_fall);
        #(WAKE_STEP_NS);
      end
      if (sb === 1'b0) wake_ppm = wake_ppm_table[7];
    end

  cml_div4 u_div4 (.ready(ready), .ring_clk(ring_clk), .sb(sb), .start_phase(start_phase),
                   .div4(div4));

  tspc_div u_tspc (.clk(div4), .hold(div_hold), .msel(msel), .delay_s(tspc_delay_s), .fdiv(fdiv));

  euclase_logic u_logic (.\ref (ref_buf), .fdiv(fdiv), .late(late), .rst_n(rst_n),
                         .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
                         .reg_rdata(reg_rdata), .band(band), .trim(trim), .msel(msel),
                         .div_hold(div_hold), .pfd_rst(pfd_rst), .mode(mode),
                         .preset_sel(preset_sel), .sb(sb), .lock(lock), .cal_done(cal_done),
                         .cal_fail(cal_fail), .lol(lol));

  // codes to values
  always @(trim or ready) icp = (ready && !$isunknown(trim)) ? icp_table[trim] : 0.0;

  always @(band or ready)
    if (ready && !$isunknown(band)) begin
      f_vlo = f_vlo_table[band];
      f_vmid = f_vmid_table[band];
      f_vhi = f_vhi_table[band];
    end

  // parameter file
  string path;
  string given [$];

  function automatic logic was_given(input string name);
    foreach (given[k])
      if (given[k] == name) return 1'b1;
    return 1'b0;
  endfunction

  task automatic fail(input string text);
    $display("model error: %s", text);
    $fatal(1, "model error: %s", text);
  endtask

  // index of a table entry such as icp_12, or -1
  function automatic int indexed(input string name, input string prefix, input int size);
    int index;
    if (name.len() <= prefix.len() || name.substr(0, prefix.len() - 1) != prefix) return -1;
    if ($sscanf(name.substr(prefix.len(), name.len() - 1), "%d", index) != 1) return -1;
    if (index < 0 || index >= size || $sformatf("%s%0d", prefix, index) != name) return -1;
    return index;
  endfunction

  task automatic store(input string name, input real value);
    if (was_given(name)) fail($sformatf("parameter %s given twice", name));
    given.push_back(name);
    if (indexed(name, "icp_", 16) >= 0) icp_table[indexed(name, "icp_", 16)] = value;
    else if (indexed(name, "pump_shape_", 4) >= 0) shape_table[indexed(name, "pump_shape_", 4)] = value;
    else if (indexed(name, "f_vlo_", 32) >= 0) f_vlo_table[indexed(name, "f_vlo_", 32)] = value;
    else if (indexed(name, "f_vmid_", 32) >= 0) f_vmid_table[indexed(name, "f_vmid_", 32)] = value;
    else if (indexed(name, "f_vhi_", 32) >= 0) f_vhi_table[indexed(name, "f_vhi_", 32)] = value;
    else if (name == "ref_period_s") ref_period_s = value;
    else if (name == "ref_skew_s") ref_skew_s = value;
    else if (name == "ref_jitter_s") ref_jitter_s = value;
    else if (name == "seed") seed_value = value;
    else if (name == "pfd_reset_s") pfd_reset_s = value;
    else if (name == "late_after_s") late_after_s = value;
    else if (name == "tspc_delay_s") tspc_delay_s = value;
    else if (name == "r") r = value;
    else if (name == "c1") c1 = value;
    else if (name == "c2") c2 = value;
    else if (name == "cs") cs = value;
    else if (name == "ron") ron = value;
    else if (name == "r_preset") r_preset = value;
    else if (name == "vlo") vlo = value;
    else if (name == "vmid") vmid = value;
    else if (name == "vhi") vhi = value;
    else if (name == "q_offset_vlo") q_offset_vlo = value;
    else if (name == "q_offset_vmid") q_offset_vmid = value;
    else if (name == "q_offset_vhi") q_offset_vhi = value;
    else if (name == "leak_a") leak_a = value;
    else if (name == "ring_scale") ring_scale = value;
    else if (name == "tune_tau_s") tune_tau_s = value;
    else if (indexed(name, "wake_ppm_", 8) >= 0) wake_ppm_table[indexed(name, "wake_ppm_", 8)] = value;
    else if (name == "wake_start_s") wake_start_s = value;
    else if (name == "time_step_s") time_step_s = value;
    else if (name == "lock_bound_s") lock_bound_s = value;
    else if (name == "m") m_value = value;
    else if (name == "start_phase") start_phase_value = value;
    else fail($sformatf("unknown parameter %s", name));
  endtask

  task automatic whole(input string name, input real value, input int low, input int high,
                      output int number);
    number = int'(value);
    if (number != value || number < low || number > high)
      fail($sformatf("parameter %s = %g must be a whole number %0d..%0d", name, value, low, high));
  endtask

  task automatic positive(input string name, input real value);
    if (!(value > 0.0)) fail($sformatf("parameter %s = %g must be positive", name, value));
  endtask

  task automatic check();
    string names [$];
    names = '{"ref_period_s", "ref_skew_s", "ref_jitter_s", "seed", "pfd_reset_s", "late_after_s",
              "tspc_delay_s", "r", "c1", "c2", "cs", "ron", "r_preset", "vlo", "vmid", "vhi",
              "q_offset_vlo", "q_offset_vmid", "q_offset_vhi", "leak_a", "ring_scale", "tune_tau_s",
              "wake_start_s", "time_step_s", "lock_bound_s", "m", "start_phase"};
    for (int k = 0; k < 16; k++) names.push_back($sformatf("icp_%0d", k));
    for (int k = 0; k < 4; k++) names.push_back($sformatf("pump_shape_%0d", k));
    for (int k = 0; k < 8; k++) names.push_back($sformatf("wake_ppm_%0d", k));
    for (int k = 0; k < 32; k++) begin
      names.push_back($sformatf("f_vlo_%0d", k));
      names.push_back($sformatf("f_vmid_%0d", k));
      names.push_back($sformatf("f_vhi_%0d", k));
    end
    foreach (names[k])
      if (!was_given(names[k])) fail($sformatf("parameter %s missing from %s", names[k], path));
    foreach (icp_table[k]) positive($sformatf("icp_%0d", k), icp_table[k]);
    foreach (shape_table[k]) positive($sformatf("pump_shape_%0d", k), shape_table[k]);
    for (int k = 0; k < 32; k++)
      if (!(f_vlo_table[k] == 0.0 && f_vmid_table[k] == 0.0 && f_vhi_table[k] == 0.0)
          && !(f_vlo_table[k] > 0.0 && f_vlo_table[k] < f_vmid_table[k] && f_vmid_table[k] < f_vhi_table[k]))
        fail($sformatf("band %0d: f_vlo < f_vmid < f_vhi does not hold", k));
    positive("ref_period_s", ref_period_s);
    positive("pfd_reset_s", pfd_reset_s);
    positive("late_after_s", late_after_s);
    positive("r", r);
    positive("c1", c1);
    positive("c2", c2);
    positive("cs", cs);
    positive("ron", ron);
    positive("r_preset", r_preset);
    positive("ring_scale", ring_scale);
    positive("time_step_s", time_step_s);
    positive("lock_bound_s", lock_bound_s);
    if (!(vlo > 0.0 && vlo < vmid && vmid < vhi)) fail("vlo < vmid < vhi does not hold");
    if (ref_skew_s < 0.0 || ref_jitter_s < 0.0 || tspc_delay_s < 0.0 || leak_a < 0.0 || wake_start_s < 0.0)
      fail("a delay, jitter or leakage is negative");
    if (!(tune_tau_s >= 0.0)) fail($sformatf("parameter tune_tau_s = %g must be zero or positive", tune_tau_s));
    if (time_step_s > ref_period_s / 20.0) fail("time_step_s must be at most a twentieth of the reference period");
    whole("seed", seed_value, 0, 2147483647, seed);
    whole("m", m_value, 4, 8, m);
    whole("start_phase", start_phase_value, 0, 3, start_phase);
  endtask

  initial begin : load
    int    fd, n, lineno;
    string line, name, value, extra;
    real   number;
    ready = 1'b0;
    if (!$value$plusargs("params=%s", path)) fail("no +params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) fail($sformatf("cannot open %s", path));
    lineno = 0;
    while ($fgets(line, fd)) begin
      lineno++;
      name = "";
      value = "";
      extra = "";
      n = $sscanf(line, "%s %s %s", name, value, extra);
      if (n <= 0 || name.len() == 0 || name[0] == "#") continue;
      if (n != 2) fail($sformatf("%s line %0d: expected 'name value': %s", path, lineno, line));
      if ($sscanf(value, "%g%s", number, extra) != 1)
        fail($sformatf("%s line %0d: %s is not a number", path, lineno, value));
      store(name, number);
    end
    $fclose(fd);
    check();
    ready = 1'b1;
  end

  // monitors, read by benches/modelrun.py
  real phase_last, t_last_ref;
  int  failures;
  int  wide_errors;
  logic [4:0] held_band;
  logic [3:0] held_trim;
  logic [2:0] held_msel;
  real v_entry, t_entry;

  initial begin
    failures = 0;
    wide_errors = 0;
    t_last_ref = -1.0;
    ref_pause = 1'b0;
    lines = !$test$plusargs("quiet");
  end

  function automatic real ring_target();
    return 4.0 * (msel > 3'd4 ? 8 : 4 + msel) / ref_period_s;
  endfunction

  always @(compared) if (lines && ready) $display("edge %.4f %.3f", $realtime, error_s * 1.0e12);

  // a band whose table holds zeros was not measured at this corner: no compare may rest on it
  always @(compared)
    if (ready && !$isunknown(band) && f_vmid_table[band] == 0.0)
      fail($sformatf("band %0d was not measured", band));

  // the ring's mean frequency over each reference cycle, in ppm of N f_ref
  always @(posedge refin)
    if (sb === 1'b0 && u_ring.running) begin
      if (t_last_ref >= 0.0 && lines)
        $display("cycle %.4f %.3f %.6f %0d", $realtime,
                 ((u_ring.phase_now() - phase_last) / (($realtime - t_last_ref) * 1.0e-9) / ring_target() - 1.0) * 1.0e6,
                 vctrl, lock);
      phase_last = u_ring.phase_now();
      t_last_ref = $realtime;
    end else
      t_last_ref = -1.0;

  task automatic flag(input string name, input string text);
    $display("assertion failed: %s %.3f ns %s", name, $realtime, text);
    failures++;
  endtask

  // assertions on lock
  always @(posedge lock or posedge cal_fail)
    if (lock === 1'b1 && cal_fail === 1'b1) flag("lock_with_cal_fail", "");

  // the logic has two compares to drop lock after the error leaves the bound
  always @(compared)
    if (lock === 1'b1 && (error_s > lock_bound_s || error_s < -lock_bound_s)) begin
      wide_errors++;
      if (wide_errors > 2) flag("lock_with_error", $sformatf("%.1f ps", error_s * 1.0e12));
    end else
      wide_errors = 0;

  // the detector leaves reset on a falling reference edge, never inside a pump pulse
  always @(negedge pfd_rst)
    if (ready && ref_buf === 1'b1) flag("pfd_release_edge", "");

  // assertions on standby: codes frozen, standby mode, vctrl only droops
  always @(posedge sb) begin
    held_band = band;
    held_trim = trim;
    held_msel = msel;
    v_entry = vctrl;
    t_entry = $realtime;
  end

  always @(posedge ref_buf)
    if (sb === 1'b1 && $realtime > t_entry + ref_period_s * 1.0e9) begin
      if (band !== held_band || trim !== held_trim || msel !== held_msel) flag("standby_codes", "");
      if (qmode !== 2'b11) flag("standby_mode", $sformatf("mode %b", qmode));
      if (lock === 1'b1) flag("standby_lock", "");
    end

  always @(negedge sb)
    if (ready && $realtime > t_entry) begin : wake_check
      real expected;
      u_lpf.advance();
      expected = v_entry - leak_a * ($realtime - t_entry) * 1.0e-9 / (c1 + c2);
      if (vctrl - expected > 2.0e-3 || vctrl - expected < -2.0e-3)
        flag("standby_hold", $sformatf("vctrl %.4f V after %.3f us from %.4f V",
                                       vctrl, ($realtime - t_entry) * 1.0e-3, v_entry));
    end

  function automatic int assertion_failures();
    return failures + filter_failures;
  endfunction

  // a phase step of the feedback by step_s (positive: later)
  task automatic step_phase(input real step_s);
    u_ring.shift(-step_s * freq);
  endtask

endmodule
