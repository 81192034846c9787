`timescale 1ns/1fs

module tspc_div (
  input  logic       clk,
  input  logic       hold,
  input  logic [2:0] msel,
  input  real        delay_s,
  input  real        centre_s,
  output logic       fdiv,
  output logic       hold_cml
);

  int   count;
  logic ck;
  int   releases;

  function automatic int modulus(input logic [2:0] code);
    return (code > 3'd4) ? 8 : 4 + code;
  endfunction

  initial begin
    fdiv = 1'b0;
    count = 0;
    hold_cml = 1'b1;
    releases = 0;
  end

  // preset to the state just after an fdiv edge, with the clock gated low while held, so the
  // next fdiv edge comes on the M-th clock edge after the release
  assign ck = clk & (hold === 1'b0);

  always @(hold)
    if (hold !== 1'b0) begin
      count = 0;
      fdiv <= #(delay_s * 1.0e9) 1'b1;
    end

  always @(posedge ck) begin
    count = (count + 1) % modulus(msel);
    if (count == 0) fdiv <= #(delay_s * 1.0e9) 1'b1;
    else if (count == 2) fdiv <= #(delay_s * 1.0e9) 1'b0;
  end

  // cml_div4's hold: asserted at once, released after the centring delay of this M
  task automatic release_after(input int mine, input real wait_s);
    #(wait_s * 1.0e9);
    if (releases == mine && hold === 1'b0) hold_cml = 1'b0;
  endtask

  always @(hold)
    if (hold !== 1'b0) begin
      releases++;
      hold_cml = 1'b1;
    end else
      fork
        release_after(releases, centre_s);
      join_none

endmodule
