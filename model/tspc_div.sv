`timescale 1ns/1fs

module tspc_div (
  input  logic       clk,
  input  logic       hold,
  input  logic [2:0] msel,
  input  real        delay_s,
  output logic       fdiv
);

  int   count;
  logic held;

  function automatic int modulus(input logic [2:0] code);
    return (code > 3'd4) ? 8 : 4 + code;
  endfunction

  initial begin
    fdiv = 1'b0;
    count = 0;
    held = 1'b1;
  end

  // held all zero; the first clk edge that sees hold low gives an fdiv edge,
  // so a release on a reference edge realigns the divider
  always @(posedge clk)
    if (hold !== 1'b0) begin
      held = 1'b1;
      fdiv <= #(delay_s * 1.0e9) 1'b0;
    end else begin
      if (held) count = 0;
      else count = (count + 1) % modulus(msel);
      held = 1'b0;
      if (count == 0) fdiv <= #(delay_s * 1.0e9) 1'b1;
      else if (count == 2) fdiv <= #(delay_s * 1.0e9) 1'b0;
    end

endmodule
