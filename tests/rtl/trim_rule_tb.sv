`timescale 1ns/1ps

module trim_rule_tb;

  logic       clk;
  logic       fdiv;
  logic       rst_n;
  logic       reg_we;
  logic [2:0] reg_addr;
  logic [7:0] reg_wdata;
  wire  [7:0] reg_rdata;
  wire  [4:0] band;
  wire  [3:0] trim;
  wire  [2:0] msel;
  wire  [1:0] mode;
  wire  [1:0] preset_sel;
  wire        div_hold, pfd_rst, sb, lock, cal_done, cal_fail, lol;

  euclase_logic dut (
    .\ref       (clk),
    .fdiv       (fdiv),
    .late       (1'b0),
    .rst_n      (rst_n),
    .reg_we     (reg_we),
    .reg_addr   (reg_addr),
    .reg_wdata  (reg_wdata),
    .reg_rdata  (reg_rdata),
    .band       (band),
    .trim       (trim),
    .msel       (msel),
    .div_hold   (div_hold),
    .pfd_rst    (pfd_rst),
    .mode       (mode),
    .preset_sel (preset_sel),
    .sb         (sb),
    .lock       (lock),
    .cal_done   (cal_done),
    .cal_fail   (cal_fail),
    .lol        (lol)
  );

  int count_low, count_high, rate, total, waited;

  task automatic write(input logic [2:0] addr, input logic [7:0] data);
    @(negedge clk);
    reg_addr  = addr;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge clk);
    reg_we = 1'b0;
  endtask

  initial begin
    clk = 1'b0;
    forever #5 clk = ~clk;
  end

  // fdiv edges spread so that every 256 reference cycles hold exactly the count asked
  // for the preset in use
  always @(posedge clk) begin : edges
    int now;
    rate = preset_sel == 2'b00 ? count_low : preset_sel == 2'b10 ? count_high : 256;
    now = (total + rate) / 256 - total / 256;
    total = total + rate;
    #0.5;
    repeat (now) begin
      fdiv = 1'b1;
      #0.4 fdiv = 1'b0;
      #0.4;
    end
  end

  initial begin
    fdiv      = 1'b0;
    total     = 0;
    rst_n     = 1'b0;
    reg_we    = 1'b0;
    reg_addr  = 3'd0;
    reg_wdata = 8'd0;
    if (!$value$plusargs("low=%d", count_low) || !$value$plusargs("high=%d", count_high))
      $fatal(1, "needs +low=COUNT and +high=COUNT");
    #52 rst_n = 1'b1;
    repeat (4) @(posedge clk);
    write(3'd2, 8'd16);
    write(3'd0, 8'h09);
    waited = 0;
    while (cal_done !== 1'b1 && cal_fail !== 1'b1 && waited < 5000) begin
      @(posedge clk);
      waited++;
    end
    if (cal_done === 1'b1) $display("trim %0d", trim);
    else $display("no trim after %0d cycles", waited);
    $finish;
  end

endmodule
