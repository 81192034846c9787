`timescale 1ns/1fs

module cml_div4 (
  input  logic ready,
  input  logic ring_clk,
  input  logic sb,
  input  logic hold,
  input  int   ring_phase,
  input  real  freq,
  output logic div4
);

  int   count;
  logic seen;

  initial begin
    div4 = 1'b0;
    seen = 1'b0;
    count = 0;
  end

  // the ring's phase at the release, in sixteenths of its cycle, set by delaying the ring as
  // the divider sees it; in lock this is only a constant latency
  always @(ring_clk)
    if (ready && freq > 0.0) seen <= #((ring_phase + 0.5) / 16.0 / freq * 1.0e9) ring_clk;

  // held in count 3 (output low): the first ring edge after the release is a rising one
  always @(hold or sb)
    if (hold !== 1'b0) begin
      count = 3;
      div4 = 1'b0;
    end

  always @(seen)
    if (sb === 1'b0 && hold === 1'b0) begin
      count = (count + 1) % 4;
      div4 = count < 2;
    end

endmodule
