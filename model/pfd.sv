`timescale 1ns/1fs

module pfd (
  input  logic refin,
  input  logic fdiv,
  input  logic rst,
  input  real  reset_s,
  input  real  late_after_s,
  input  real  skew_s,
  output logic ref_buf,
  output logic up,
  output logic dn,
  output logic late,
  output real  error_s,
  output logic compared
);

  real  t_up;
  real  t_dn;
  logic late_seen;

  initial begin
    ref_buf = 1'b0;
    up = 1'b0;
    dn = 1'b0;
    late = 1'b0;
    late_seen = 1'b0;
    compared = 1'b0;
    error_s = 0.0;
  end

  // buffered reference for nonoverlap and the logic
  always @(refin) ref_buf <= #(skew_s * 1.0e9) refin;

  // tri-state detector
  always @(posedge refin)
    if (rst !== 1'b1 && !up) begin
      t_up = $realtime;
      up = 1'b1;
    end

  always @(posedge fdiv)
    if (rst !== 1'b1 && !dn) begin
      t_dn = $realtime;
      dn = 1'b1;
    end

  always @(posedge up or posedge dn)
    if (up && dn) begin
      error_s = (t_dn - t_up) * 1.0e-9;
      compared = ~compared;
      #(reset_s * 1.0e9);
      up = 1'b0;
      dn = 1'b0;
    end

  always @(rst)
    if (rst !== 1'b0) begin
      up = 1'b0;
      dn = 1'b0;
    end

  // late flag: a pulse still high late_after_s after its own edge
  always @(posedge up) begin : watch_up
    real start;
    start = t_up;
    #(late_after_s * 1.0e9);
    if (up && t_up == start) late_seen = 1'b1;
  end

  always @(posedge dn) begin : watch_dn
    real start;
    start = t_dn;
    #(late_after_s * 1.0e9);
    if (dn && t_dn == start) late_seen = 1'b1;
  end

  // a pulse that stays high keeps setting the latch, as the transistor latch does
  always @(negedge refin) begin
    late <= late_seen
            || (up && $realtime - t_up >= late_after_s * 1.0e9)
            || (dn && $realtime - t_dn >= late_after_s * 1.0e9);
    late_seen = 1'b0;
  end

endmodule
