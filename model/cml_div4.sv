`timescale 1ns/1fs

module cml_div4 (
  input  logic ready,
  input  logic ring_clk,
  input  logic sb,
  input  int   start_phase,
  output logic div4
);

  int count;

  initial begin
    div4 = 1'b0;
    count = 0;
    wait (ready);
    count = start_phase;
  end

  // loses its state with the ring: it starts again from start_phase at wake
  always @(posedge sb) begin
    count = start_phase;
    div4 = 1'b0;
  end

  always @(ring_clk)
    if (sb === 1'b0) begin
      count = (count + 1) % 4;
      if (count == 0) div4 = 1'b1;
      else if (count == 2) div4 = 1'b0;
    end

endmodule
