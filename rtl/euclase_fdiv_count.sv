`timescale 1ns/1ps

module euclase_fdiv_count #(
  parameter int WIDTH = 11
) (
  input  logic             fdiv,
  input  logic             rst_n,
  input  logic             clk,
  input  logic             rst_ref_n,
  output logic [WIDTH-1:0] count
);

  logic             fdiv_reset_meta;
  logic             fdiv_rst_n;
  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] binary_next;
  logic [WIDTH-1:0] gray;
  logic [WIDTH-1:0] gray_meta;
  logic [WIDTH-1:0] gray_sync;

  // fdiv domain
  always_ff @(posedge fdiv or negedge rst_n)
    if (!rst_n) begin
      fdiv_reset_meta <= 1'b0;
      fdiv_rst_n      <= 1'b0;
    end else begin
      fdiv_reset_meta <= 1'b1;
      fdiv_rst_n      <= fdiv_reset_meta;
    end

  assign binary_next = binary + 1'b1;

  always_ff @(posedge fdiv or negedge fdiv_rst_n)
    if (!fdiv_rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end

  // crossing into ref
  // both flops take the falling ref edge. In lock fdiv rises next to the rising ref edge,
  // so the count is sampled half a period away from it and a window never gains or loses
  // the edge that coincides with its boundary.
  always_ff @(negedge clk or negedge rst_ref_n)
    if (!rst_ref_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end

  always_comb
    for (int i = 0; i < WIDTH; i++)
      count[i] = ^(gray_sync >> i);

endmodule
