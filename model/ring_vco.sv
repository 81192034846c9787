`timescale 1ns/1fs

module ring_vco (
  input  logic ready,
  input  logic sb,
  input  logic tick,
  input  real  vctrl,
  input  real  vlo,
  input  real  vmid,
  input  real  vhi,
  input  real  f_vlo,
  input  real  f_vmid,
  input  real  f_vhi,
  input  real  scale,
  input  real  start_s,
  input  real  wake_ppm,
  input  real  latency_s,
  input  real  tune_tau_s,
  output logic ring_clk,
  output real  freq
);

  localparam real V_MIN = 0.9, V_MAX = 2.4;

  real  phase;
  real  t_last;
  real  target;
  real  lag;
  int   next_cycle;
  int   emitted;
  logic running;

  // quadratic through the band's three points, straight beyond them, clamped to the window
  function real tuning(input real v);
    real b, c, vc;
    vc = v < V_MIN ? V_MIN : (v > V_MAX ? V_MAX : v);
    b = (f_vmid - f_vlo) / (vmid - vlo);
    c = ((f_vhi - f_vmid) / (vhi - vmid) - b) / (vhi - vlo);
    if (vc < vlo) return f_vlo + (b + c * (vlo - vmid)) * (vc - vlo);
    if (vc > vhi) return f_vhi + (b + c * (2.0 * vhi - vlo - vmid)) * (vc - vhi);
    return f_vlo + b * (vc - vlo) + c * (vc - vlo) * (vc - vmid);
  endfunction

  // freq follows the target through the tuning path's two equal poles, lag being the
  // first; with the target held since t_last both poles and the phase are exact
  function real decay(input real dt);
    return tune_tau_s > 0.0 ? $exp(-dt / tune_tau_s) : 0.0;
  endfunction

  function real gained(input real dt, input real kept);
    if (tune_tau_s == 0.0) return freq * dt;
    return target * dt + tune_tau_s * (1.0 - kept) * (lag + freq - 2.0 * target) - (lag - target) * dt * kept;
  endfunction

  task settle(input real dt, input real kept);
    if (tune_tau_s == 0.0) return;
    freq = target + (freq - target + (lag - target) * dt / tune_tau_s) * kept;
    lag = target + (lag - target) * kept;
  endtask

  function real phase_now();
    real dt;
    dt = ($realtime - t_last) * 1.0e-9;
    return running ? phase + gained(dt, decay(dt)) : phase;
  endfunction

  task hold(input real value);
    target = value;
    lag = value;
    freq = value;
  endtask

  // each ring cycle is a toggle of ring_clk, latency_s after its interpolated time
  task emit(input real t_cross);
    real delay;
    delay = t_cross + latency_s * 1.0e9 - $realtime;
    emitted++;
    ring_clk <= #(delay > 0.0 ? delay : 0.0) emitted[0];
    next_cycle++;
  endtask

  // edges inside an interval are placed with its mean frequency
  task advance();
    real dt, kept, phase_end, rate;
    if (running) begin
      dt = ($realtime - t_last) * 1.0e-9;
      kept = decay(dt);
      phase_end = phase + gained(dt, kept);
      rate = (tune_tau_s > 0.0 && dt > 0.0) ? (phase_end - phase) / dt : freq;
      while (next_cycle <= phase_end)
        emit(t_last + (next_cycle - phase) / rate * 1.0e9);
      phase = phase_end;
      settle(dt, kept);
    end
    t_last = $realtime;
  endtask

  task retune();
    advance();
    if (!running) hold(0.0);
    else begin
      target = scale * tuning(vctrl) * (1.0 + wake_ppm * 1.0e-6);
      if (tune_tau_s == 0.0) hold(target);
    end
  endtask

  // phase step in ring cycles: a negative step delays the following edges
  task shift(input real cycles);
    int k;
    advance();
    phase += cycles;
    for (k = 0; next_cycle <= phase; k++)
      emit($realtime - latency_s * 1.0e9 + k * 1.0e-3);
  endtask

  initial begin
    ring_clk = 1'b0;
    running = 1'b0;
    hold(0.0);
    phase = 0.0;
    next_cycle = 1;
    emitted = 0;
    t_last = 0.0;
  end

  always @(tick or f_vlo or f_vmid or f_vhi or scale or wake_ppm)
    if (ready) retune();

  // the filter may skip steps while vctrl is quiet; edges still come within latency_s
  always begin
    wait (ready && running);
    #(latency_s * 1.0e9);
    if (running) advance();
  end

  // off in standby; from sb low the ring starts after start_s with phase zero and both
  // poles at the target, its frequency off by wake_ppm while its tails settle
  always @(sb or ready)
    if (ready) begin
      if (sb !== 1'b0) begin
        advance();
        running = 1'b0;
        hold(0.0);
      end else if (!running) begin
        #(start_s * 1.0e9);
        if (sb === 1'b0 && !running) begin
          phase = 0.0;
          next_cycle = 1;
          t_last = $realtime;
          running = 1'b1;
          hold(scale * tuning(vctrl) * (1.0 + wake_ppm * 1.0e-6));
        end
      end
    end

endmodule
