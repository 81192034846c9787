`timescale 1ns/1ps

module reset_tb;

  localparam int ADDRESSES = 8;

  logic       clk;
  logic       rst_n;
  logic       fdiv_running;
  logic       fdiv_stopped;
  logic [2:0] reg_addr;

  wire  [7:0]  rdata   [2];
  wire  [22:0] outputs [2];

  int unknown_total;

  // two logics from power-up: one with fdiv stopped, one with fdiv at 300 MHz
  euclase_logic stopped (
    .\ref       (clk),
    .fdiv       (fdiv_stopped),
    .late       (1'b0),
    .rst_n      (rst_n),
    .reg_we     (1'b0),
    .reg_addr   (reg_addr),
    .reg_wdata  (8'd0),
    .reg_rdata  (rdata[0]),
    .band       (outputs[0][22:18]),
    .trim       (outputs[0][17:14]),
    .msel       (outputs[0][13:11]),
    .div_hold   (outputs[0][10]),
    .pfd_rst    (outputs[0][9]),
    .mode       (outputs[0][8:7]),
    .preset_sel (outputs[0][6:5]),
    .sb         (outputs[0][4]),
    .lock       (outputs[0][3]),
    .cal_done   (outputs[0][2]),
    .cal_fail   (outputs[0][1]),
    .lol        (outputs[0][0])
  );

  euclase_logic running (
    .\ref       (clk),
    .fdiv       (fdiv_running),
    .late       (1'b0),
    .rst_n      (rst_n),
    .reg_we     (1'b0),
    .reg_addr   (reg_addr),
    .reg_wdata  (8'd0),
    .reg_rdata  (rdata[1]),
    .band       (outputs[1][22:18]),
    .trim       (outputs[1][17:14]),
    .msel       (outputs[1][13:11]),
    .div_hold   (outputs[1][10]),
    .pfd_rst    (outputs[1][9]),
    .mode       (outputs[1][8:7]),
    .preset_sel (outputs[1][6:5]),
    .sb         (outputs[1][4]),
    .lock       (outputs[1][3]),
    .cal_done   (outputs[1][2]),
    .cal_fail   (outputs[1][1]),
    .lol        (outputs[1][0])
  );

  function automatic int unknown_bits(input logic [63:0] value, input int width);
    int n;
    n = 0;
    for (int i = 0; i < width; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1) n++;
    return n;
  endfunction

  // every output bit, then reg_rdata at every address
  task automatic survey(input int k, input string name);
    int n;
    n = unknown_bits({41'd0, outputs[k]}, 23);
    for (int a = 0; a < ADDRESSES; a++) begin
      reg_addr = 3'(a);
      #0.1;
      n += unknown_bits({56'd0, rdata[k]}, 8);
    end
    $display("reset %s: %0d unknown", name, n);
    unknown_total += n;
  endtask

  initial begin
    clk = 1'b0;
    forever #5 clk = ~clk;
  end

  initial begin
    fdiv_running = 1'b0;
    #1.3;
    forever #1.667 fdiv_running = ~fdiv_running;
  end

  initial begin
    unknown_total = 0;
    fdiv_stopped = 1'b0;
    reg_addr = 3'd0;
    rst_n = 1'b0;

    #203;
    survey(0, "fdiv_stopped held");
    survey(1, "fdiv_running held");

    rst_n = 1'b1;
    #207;
    survey(0, "fdiv_stopped released");
    survey(1, "fdiv_running released");

    $display("unknown_outputs = %0d", unknown_total);
    $finish;
  end

endmodule
