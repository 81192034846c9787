`timescale 1ns/1fs

module loop_filter (
  input  logic       ready,
  input  logic [1:0] qmode,
  input  logic [1:0] qpreset,
  input  logic       toggle,
  input  real        i_pump,
  input  real        vlo,
  input  real        vmid,
  input  real        vhi,
  input  real        r,
  input  real        c1,
  input  real        c2,
  input  real        cs,
  input  real        ron,
  input  real        r_preset,
  input  real        leak_a,
  input  real        time_step_s,
  input  real        ref_period_s,
  output real        vctrl,
  output real        vc1,
  output real        vcsa,
  output real        vcsb,
  output logic       tick,
  output int         failures
);

  localparam logic [1:0] PRESET = 2'b00, TRANSPARENT = 2'b01, PINGPONG = 2'b10, STANDBY = 2'b11;
  localparam real STALE_LIMIT = 20.0e-3;
  localparam real QUIET_LIMIT = 1.0e-6;

  // nodes: 0 vctrl (C2), 1 C1's node behind R, 2 CsA, 3 CsB
  real x [0:3];
  real cap [0:3];
  real t_last;

  // switch state applied since t_last
  logic [1:0] mode_now;
  logic [1:0] preset_now;
  logic       share_a, share_b, preset_on;
  int         pump_node;
  real        i_now;
  real        v_preset;
  real        v_left [2:3];
  int         joins_to_check;
  logic       quiet;

  // each topology, {preset_on, share_a, share_b}, in its modes z = to_mode x, x = from_mode z
  real  lam [0:7][0:3];
  real  to_mode [0:7][0:3][0:3];
  real  from_mode [0:7][0:3][0:3];
  real  w_preset [0:7][0:3];
  real  w_a [0:7][0:3];
  real  w_b [0:7][0:3];
  real  decay_step [0:7][0:3];
  real  gain_step [0:7][0:3];
  logic known [0:7];
  real  s [0:3][0:3];
  real  v [0:3][0:3];

  // C dx/dt = -G x + u, symmetrised as S = C^-1/2 G C^-1/2
  task conductances(input int key);
    real ga, gb, gp;
    gp = key[2] ? 1.0 / r_preset : 0.0;
    ga = key[1] ? 1.0 / ron : 0.0;
    gb = key[0] ? 1.0 / ron : 0.0;
    for (int i = 0; i < 4; i++)
      for (int j = 0; j < 4; j++) s[i][j] = 0.0;
    s[0][0] = 1.0 / r + ga + gb + gp;
    s[1][1] = 1.0 / r + gp;
    s[0][1] = -1.0 / r;
    s[1][0] = -1.0 / r;
    s[2][2] = ga;
    s[0][2] = -ga;
    s[2][0] = -ga;
    s[3][3] = gb;
    s[0][3] = -gb;
    s[3][0] = -gb;
    for (int i = 0; i < 4; i++)
      for (int j = 0; j < 4; j++) s[i][j] = s[i][j] / $sqrt(cap[i] * cap[j]);
  endtask

  // cyclic Jacobi rotations: s becomes diagonal, v holds the eigenvectors
  task jacobi();
    real off, theta, t, c, sn, a, b;
    for (int i = 0; i < 4; i++)
      for (int j = 0; j < 4; j++) v[i][j] = (i == j) ? 1.0 : 0.0;
    for (int sweep = 0; sweep < 50; sweep++) begin
      off = 0.0;
      for (int p = 0; p < 3; p++)
        for (int q = p + 1; q < 4; q++) off += s[p][q] * s[p][q];
      if (off < 1.0e-30 * (s[0][0] * s[0][0] + 1.0)) break;
      for (int p = 0; p < 3; p++)
        for (int q = p + 1; q < 4; q++)
          if (s[p][q] != 0.0) begin
            theta = (s[q][q] - s[p][p]) / (2.0 * s[p][q]);
            t = (theta >= 0.0 ? 1.0 : -1.0) / ((theta >= 0.0 ? theta : -theta) + $sqrt(theta * theta + 1.0));
            c = 1.0 / $sqrt(t * t + 1.0);
            sn = t * c;
            for (int k = 0; k < 4; k++) begin
              a = s[k][p];
              b = s[k][q];
              s[k][p] = c * a - sn * b;
              s[k][q] = sn * a + c * b;
            end
            for (int k = 0; k < 4; k++) begin
              a = s[p][k];
              b = s[q][k];
              s[p][k] = c * a - sn * b;
              s[q][k] = sn * a + c * b;
            end
            for (int k = 0; k < 4; k++) begin
              a = v[k][p];
              b = v[k][q];
              v[k][p] = c * a - sn * b;
              v[k][q] = sn * a + c * b;
            end
          end
    end
  endtask

  // one mode over dt with its input held: z' = e^(-lambda dt) z + w (1 - e^(-lambda dt)) / lambda
  real z0, z1, z2, z3;

  function real decay(input real lambda, input real dt);
    return $exp(-lambda * dt);
  endfunction

  // the charge-conserving mode has lambda near zero: take the series there
  function real gain(input real lambda, input real dt);
    real ld;
    ld = lambda * dt;
    if (ld < 1.0e-6 && ld > -1.0e-6) return dt * (1.0 - 0.5 * ld);
    return (1.0 - $exp(-ld)) / lambda;
  endfunction

  task prepare(input int key);
    conductances(key);
    jacobi();
    for (int j = 0; j < 4; j++) begin
      lam[key][j] = s[j][j];
      for (int i = 0; i < 4; i++) begin
        to_mode[key][j][i] = v[i][j] * $sqrt(cap[i]);
        from_mode[key][i][j] = v[i][j] / $sqrt(cap[i]);
      end
      w_preset[key][j] = (v[0][j] / $sqrt(cap[0]) + v[1][j] / $sqrt(cap[1])) / r_preset;
      w_a[key][j] = v[2][j] / $sqrt(cap[2]);
      w_b[key][j] = v[3][j] / $sqrt(cap[3]);
      decay_step[key][j] = decay(lam[key][j], time_step_s);
      gain_step[key][j] = gain(lam[key][j], time_step_s);
    end
    known[key] = 1'b1;
  endtask

  real e0, e1, e2, e3, g0, g1, g2, g3;

  task step_linear(input real dt);
    int  k;
    real vp, ia, ib;
    k = {29'd0, preset_on, share_a, share_b};
    if (!known[k]) prepare(k);
    if (dt > time_step_s * (1.0 - 1.0e-9) && dt < time_step_s * (1.0 + 1.0e-9)) begin
      e0 = decay_step[k][0]; e1 = decay_step[k][1]; e2 = decay_step[k][2]; e3 = decay_step[k][3];
      g0 = gain_step[k][0]; g1 = gain_step[k][1]; g2 = gain_step[k][2]; g3 = gain_step[k][3];
    end else begin
      e0 = decay(lam[k][0], dt); e1 = decay(lam[k][1], dt); e2 = decay(lam[k][2], dt); e3 = decay(lam[k][3], dt);
      g0 = gain(lam[k][0], dt); g1 = gain(lam[k][1], dt); g2 = gain(lam[k][2], dt); g3 = gain(lam[k][3], dt);
    end
    vp = preset_on ? v_preset : 0.0;
    ia = pump_node == 2 ? i_now : 0.0;
    ib = pump_node == 3 ? i_now : 0.0;
    z0 = to_mode[k][0][0] * x[0] + to_mode[k][0][1] * x[1] + to_mode[k][0][2] * x[2] + to_mode[k][0][3] * x[3];
    z1 = to_mode[k][1][0] * x[0] + to_mode[k][1][1] * x[1] + to_mode[k][1][2] * x[2] + to_mode[k][1][3] * x[3];
    z2 = to_mode[k][2][0] * x[0] + to_mode[k][2][1] * x[1] + to_mode[k][2][2] * x[2] + to_mode[k][2][3] * x[3];
    z3 = to_mode[k][3][0] * x[0] + to_mode[k][3][1] * x[1] + to_mode[k][3][2] * x[2] + to_mode[k][3][3] * x[3];
    z0 = e0 * z0 + (vp * w_preset[k][0] + ia * w_a[k][0] + ib * w_b[k][0]) * g0;
    z1 = e1 * z1 + (vp * w_preset[k][1] + ia * w_a[k][1] + ib * w_b[k][1]) * g1;
    z2 = e2 * z2 + (vp * w_preset[k][2] + ia * w_a[k][2] + ib * w_b[k][2]) * g2;
    z3 = e3 * z3 + (vp * w_preset[k][3] + ia * w_a[k][3] + ib * w_b[k][3]) * g3;
    x[0] = from_mode[k][0][0] * z0 + from_mode[k][0][1] * z1 + from_mode[k][0][2] * z2 + from_mode[k][0][3] * z3;
    x[1] = from_mode[k][1][0] * z0 + from_mode[k][1][1] * z1 + from_mode[k][1][2] * z2 + from_mode[k][1][3] * z3;
    x[2] = from_mode[k][2][0] * z0 + from_mode[k][2][1] * z1 + from_mode[k][2][2] * z2 + from_mode[k][2][3] * z3;
    x[3] = from_mode[k][3][0] * z0 + from_mode[k][3][1] * z1 + from_mode[k][3][2] * z2 + from_mode[k][3][3] * z3;
  endtask

  // standby: shares open, each Cs held at vctrl by the pump's buffer, leakage droops the filter
  task step_standby(input real dt);
    real dv;
    dv = leak_a * dt / (c1 + c2);
    x[0] -= dv;
    x[1] -= dv;
    x[2] = x[0];
    x[3] = x[0];
  endtask

  task advance();
    real dt, v_start;
    dt = ($realtime - t_last) * 1.0e-9;
    v_start = x[0];
    if (dt > 0.0) begin
      if (mode_now == STANDBY) step_standby(dt);
      else step_linear(dt);
    end
    quiet = dt > 0.0 && (x[0] - v_start) * time_step_s / dt < QUIET_LIMIT
                     && (x[0] - v_start) * time_step_s / dt > -QUIET_LIMIT;
    t_last = $realtime;
    vctrl = x[0];
    vc1 = x[1];
    vcsa = x[2];
    vcsb = x[3];
    tick = ~tick;
  endtask

  function real preset_level(input logic [1:0] sel);
    case (sel)
      2'b00: return vlo;
      2'b10: return vhi;
      default: return vmid;
    endcase
  endfunction

  // a capacitor that joins the filter at a mode change must hold what the filter holds
  task check_join(input int node);
    real stale;
    if (joins_to_check > 0) begin
      stale = v_left[node] - x[0];
      if (stale > STALE_LIMIT || stale < -STALE_LIMIT) begin
        $display("assertion failed: stale_cs %.3f ns Cs%s joins %.1f mV from vctrl",
                 $realtime, node == 2 ? "A" : "B", stale * 1.0e3);
        failures++;
      end
      joins_to_check--;
    end
  endtask

  task apply_switches();
    logic a_was, b_was;
    a_was = share_a;
    b_was = share_b;
    if (mode_now == STANDBY) begin
      v_left[2] = x[0];
      v_left[3] = x[0];
    end
    if (qmode != mode_now) joins_to_check = 2;
    mode_now = qmode;
    preset_now = qpreset;
    preset_on = (qmode == PRESET);
    v_preset = preset_level(qpreset);
    case (qmode)
      PRESET:      begin share_a = 1'b1;    share_b = 1'b1;   pump_node = -1; end
      TRANSPARENT: begin share_a = 1'b1;    share_b = 1'b1;   pump_node = 2;  end
      PINGPONG:    begin share_a = toggle;  share_b = ~toggle; pump_node = toggle ? 3 : 2; end
      default:     begin share_a = 1'b0;    share_b = 1'b0;   pump_node = -1; end
    endcase
    if (mode_now == STANDBY) begin
      v_left[2] = x[0];
      v_left[3] = x[0];
    end else begin
      if (a_was && !share_a) v_left[2] = x[2];
      if (b_was && !share_b) v_left[3] = x[3];
      if (!a_was && share_a) check_join(2);
      if (!b_was && share_b) check_join(3);
    end
    i_now = (pump_node >= 0) ? i_pump : 0.0;
  endtask

  initial begin
    tick = 1'b0;
    quiet = 1'b0;
    failures = 0;
    joins_to_check = 0;
    for (int k = 0; k < 8; k++) known[k] = 1'b0;
    wait (ready);
    cap[0] = c2;
    cap[1] = c1;
    cap[2] = cs;
    cap[3] = cs;
    for (int i = 0; i < 4; i++) x[i] = vmid;
    v_left[2] = vmid;
    v_left[3] = vmid;
    share_a = 1'b1;
    share_b = 1'b1;
    mode_now = PRESET;
    t_last = $realtime;
    apply_switches();
    advance();
    // fixed steps for the ring, stretched to a quarter period while vctrl
    // moves less than QUIET_LIMIT a step; every event steps at once
    forever begin
      if (mode_now == STANDBY) @(mode_now);
      else begin
        #(time_step_s * 1.0e9);
        if (!quiet || $realtime - t_last >= 0.25 * ref_period_s * 1.0e9) advance();
      end
    end
  end

  always @(i_pump)
    if (ready) begin
      advance();
      quiet = 1'b0;
      i_now = (pump_node >= 0) ? i_pump : 0.0;
    end

  // the toggle alone changes nothing outside ping-pong
  always @(qmode or qpreset or toggle)
    if (ready && (qmode != mode_now || qmode == PINGPONG || (qmode == PRESET && qpreset != preset_now))) begin
      advance();
      quiet = 1'b0;
      apply_switches();
    end

endmodule
