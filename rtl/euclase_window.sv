`timescale 1ns/1ps

module euclase_window #(
  parameter int WIDTH        = 11,
  parameter int LENGTH_WIDTH = 9
) (
  input  logic                    clk,
  input  logic                    rst_n,
  input  logic                    run,
  input  logic [LENGTH_WIDTH-1:0] last,
  input  logic [WIDTH-1:0]        count,
  output logic                    done,
  output logic [WIDTH-1:0]        result
);

  logic [LENGTH_WIDTH-1:0] elapsed;
  logic [WIDTH-1:0]        start;

  assign done   = run && elapsed == last;
  assign result = count - start;

  // windows follow each other without a gap while run stays high
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      elapsed <= '0;
      start   <= '0;
    end else if (!run || done) begin
      elapsed <= '0;
      start   <= count;
    end else begin
      elapsed <= elapsed + 1'b1;
    end

endmodule
