`timescale 1ns/1ps

module count_tb;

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

  string case_name;
  real   fdiv_hz;
  int    checks;
  int    lock_rises;
  int    windows;

  task automatic check(input string name, input logic ok, input string detail);
    checks++;
    $display("%s %s: %s", ok ? "PASS" : "FAIL", name, detail);
  endtask

  task automatic write(input logic [2:0] addr, input logic [7:0] data);
    @(negedge clk);
    reg_addr  = addr;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge clk);
    reg_we = 1'b0;
  endtask

  task automatic read(input logic [2:0] addr, output logic [7:0] data);
    @(negedge clk);
    reg_addr = addr;
    #1 data = reg_rdata;
  endtask

  // reference
  initial begin
    clk = 1'b0;
    forever #5 clk = ~clk;
  end

  // ideal fdiv, started off the reference grid
  initial begin
    fdiv = 1'b0;
    if (!$value$plusargs("fdiv_hz=%g", fdiv_hz)) fdiv_hz = 0.0;
    if (fdiv_hz > 0.0) begin
      #3.217;
      forever #(0.5e9 / fdiv_hz) fdiv = ~fdiv;
    end
  end

  always @(posedge lock) lock_rises++;

  // every count window against its known answer
  always @(posedge clk)
    if (dut.sequencer.window_done && !dut.sequencer.window_lock && fdiv_hz > 0.0) begin : known_answer
      int  length;
      real expected;
      length   = int'(dut.sequencer.window_last) + 1;
      expected = fdiv_hz * length * 10.0e-9;
      windows++;
      check($sformatf("%s window %0d", case_name, windows),
            dut.sequencer.window_count >= expected - 1.0 && dut.sequencer.window_count <= expected + 1.0,
            $sformatf("band %0d, %0d cycles, count %0d, expected %.2f +-1",
                      band, length, dut.sequencer.window_count, expected));
    end

  // calibration with this fdiv must end in cal_fail within the bound
  task automatic run_to_fail(input int bound);
    int waited;
    write(3'd0, 8'h01);
    waited = 0;
    while (cal_fail !== 1'b1 && waited < bound) begin
      @(posedge clk);
      waited++;
    end
    check({case_name, " cal_fail"}, cal_fail === 1'b1 && lock_rises == 0,
          $sformatf("cal_fail %b after %0d cycles, band %0d, lock rises %0d", cal_fail, waited, band, lock_rises));
  endtask

  initial begin
    logic [7:0] value;
    checks     = 0;
    lock_rises = 0;
    windows    = 0;
    rst_n      = 1'b0;
    reg_we     = 1'b0;
    reg_addr   = 3'd0;
    reg_wdata  = 8'd0;
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no +case=NAME");

    #52 rst_n = 1'b1;
    repeat (4) @(posedge clk);

    if (case_name == "reset_fdiv_stopped") begin
      check("reset_fdiv_stopped outputs",
            band == 5'd16 && trim == 4'd7 && msel == 3'd4 && mode == 2'b00 && preset_sel == 2'b01
            && div_hold && pfd_rst && !sb && !lock && !cal_done && !cal_fail && !lol,
            $sformatf("band %0d trim %0d msel %0d mode %b ps %b hold %b pfd_rst %b sb %b status %b%b%b%b",
                      band, trim, msel, mode, preset_sel, div_hold, pfd_rst, sb, lol, cal_fail, cal_done, lock));
      for (int a = 0; a < 5; a++) begin
        logic [7:0] want;
        want = a == 1 ? 8'd8 : a == 2 ? 8'd16 : a == 3 ? 8'd7 : 8'd0;
        read(3'(a), value);
        check($sformatf("reset_fdiv_stopped register %0d", a), value === want,
              $sformatf("read %h, expected %h", value, want));
      end
      // no edges: every bit is kept, band 31 is still too slow at vhi
      run_to_fail(4000);
      check("reset_fdiv_stopped band", band == 5'd31, $sformatf("band %0d, expected 31", band));

    end else if (case_name == "count_50mhz" || case_name == "count_98p4mhz") begin
      run_to_fail(4000);
      check({case_name, " band"}, band == 5'd31, $sformatf("band %0d, expected 31", band));
      check({case_name, " windows"}, windows == 7, $sformatf("%0d windows, expected 7", windows));

    end else if (case_name == "count_300mhz" || case_name == "search_350mhz") begin
      run_to_fail(4000);
      check({case_name, " band"}, band == 5'd0, $sformatf("band %0d, expected 0", band));
      check({case_name, " windows"}, windows >= 8, $sformatf("%0d windows, expected 8 or more", windows));

    end else if (case_name == "registers") begin
      // m outside 4..8 is ignored
      write(3'd1, 8'd9);
      read(3'd1, value);
      check("registers M 9 ignored", value == 8'd8, $sformatf("M reads %0d", value));
      write(3'd1, 8'd3);
      read(3'd1, value);
      check("registers M 3 ignored", value == 8'd8, $sformatf("M reads %0d", value));
      write(3'd1, 8'd5);
      read(3'd1, value);
      check("registers M 5 taken", value == 8'd5 && msel == 3'd4, $sformatf("M reads %0d, msel %0d before enable", value, msel));
      write(3'd0, 8'h3c);
      read(3'd0, value);
      check("registers control", value == 8'h3c, $sformatf("control reads %h", value));
      write(3'd2, 8'd9);
      write(3'd3, 8'd12);
      read(3'd2, value);
      check("registers band reads the chosen band", value == 8'd16, $sformatf("band reads %0d after writing 9", value));
      read(3'd5, value);
      check("registers address 5", value == 8'd0, $sformatf("reads %h", value));

      // skip_cal takes the written codes and M, then acquisition from vmid
      write(3'd0, 8'h21);
      repeat (260) @(posedge clk);
      check("registers skip_cal", band == 5'd9 && trim == 4'd12 && msel == 3'd1 && cal_done && mode == 2'b01
            && !div_hold && !pfd_rst,
            $sformatf("band %0d trim %0d msel %0d cal_done %b mode %b hold %b pfd_rst %b",
                      band, trim, msel, cal_done, mode, div_hold, pfd_rst));

      // enable cleared: back to preset vmid with the divider and detector held
      write(3'd0, 8'h00);
      repeat (4) @(posedge clk);
      check("registers disable", mode == 2'b00 && preset_sel == 2'b01 && div_hold && pfd_rst && !sb && !lock,
            $sformatf("mode %b ps %b hold %b pfd_rst %b sb %b lock %b", mode, preset_sel, div_hold, pfd_rst, sb, lock));

      // standby from idle and back
      write(3'd0, 8'h02);
      repeat (4) @(posedge clk);
      check("registers standby from idle", mode == 2'b11 && sb && div_hold && pfd_rst,
            $sformatf("mode %b sb %b hold %b pfd_rst %b", mode, sb, div_hold, pfd_rst));
      write(3'd0, 8'h00);
      repeat (30) @(posedge clk);
      check("registers wake to idle", mode == 2'b00 && !sb && div_hold && pfd_rst,
            $sformatf("mode %b sb %b hold %b pfd_rst %b", mode, sb, div_hold, pfd_rst));

      // standby in the middle of the search: the wake starts the search again
      write(3'd0, 8'h01);
      repeat (400) @(posedge clk);
      check("registers searching", band != 5'd16 && !cal_done, $sformatf("band %0d", band));
      write(3'd0, 8'h03);
      repeat (10) @(posedge clk);
      write(3'd0, 8'h01);
      repeat (25) @(posedge clk);
      check("registers search restarts after wake", band == 5'd16 && mode == 2'b00 && !div_hold && pfd_rst,
            $sformatf("band %0d mode %b hold %b pfd_rst %b", band, mode, div_hold, pfd_rst));

    end else begin
      $fatal(1, "unknown case %s", case_name);
    end

    $display("done %s: %0d checks", case_name, checks);
    $finish;
  end

endmodule
