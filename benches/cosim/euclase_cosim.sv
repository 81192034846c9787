`timescale 1ns/1ps

module euclase_cosim #(
  parameter int BIAS_WAIT    = 2,
  parameter int STEP_WAIT    = 2,
  parameter int SEARCH_COUNT = 128,
  parameter int TRIM_COUNT   = 256,
  parameter int LOCK_COUNT   = 64,
  parameter int ACQ_TIMEOUT  = 1600,
  parameter int WAKE_WAIT    = 20
) (
  input  logic [2:0]  digital_in,
  output logic [22:0] digital_out
);

  logic       clk;
  logic       fdiv;
  logic       late;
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

  int band_code;
  int trim_code;
  int m_value;
  int control;
  int edges;

  // d_cosim maps vector position 0 to the leftmost bit of each port
  assign {clk, fdiv, late} = digital_in;
  assign digital_out = {mode, preset_sel, pfd_rst, div_hold, sb, lock, cal_done, cal_fail, lol,
                        msel, trim, band};

  // the inputs as the logic sees them; the bench checks these times against
  // the analog edges, since ngspice may step back after Icarus has gone on
  always @(digital_in) $display("logic_in %.4f %b", $realtime, digital_in);

  euclase_logic #(
    .BIAS_WAIT    (BIAS_WAIT),
    .STEP_WAIT    (STEP_WAIT),
    .SEARCH_COUNT (SEARCH_COUNT),
    .TRIM_COUNT   (TRIM_COUNT),
    .LOCK_COUNT   (LOCK_COUNT),
    .ACQ_TIMEOUT  (ACQ_TIMEOUT),
    .WAKE_WAIT    (WAKE_WAIT)
  ) logic_block (
    .\ref       (clk),
    .fdiv       (fdiv),
    .late       (late),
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

  // register values from the deck's sim_args, e.g. "+band=24"
  initial begin
    rst_n     = 1'b0;
    reg_we    = 1'b0;
    reg_addr  = 3'd0;
    reg_wdata = 8'd0;
    edges     = 0;
    if (!$value$plusargs("band=%d", band_code)) band_code = 16;
    if (!$value$plusargs("trim=%d", trim_code)) trim_code = 7;
    if (!$value$plusargs("m=%d", m_value)) m_value = 8;
    if (!$value$plusargs("control=%h", control)) control = 'h21;
  end

  // reset for two reference cycles, then M, band, trim and control, one write a cycle
  always @(negedge clk) begin
    if (edges < 10) edges <= edges + 1;
    reg_we <= 1'b0;
    case (edges)
      2:  rst_n <= 1'b1;
      6:  {reg_we, reg_addr, reg_wdata} <= {1'b1, 3'd1, 8'(m_value)};
      7:  {reg_we, reg_addr, reg_wdata} <= {1'b1, 3'd2, 8'(band_code)};
      8:  {reg_we, reg_addr, reg_wdata} <= {1'b1, 3'd3, 8'(trim_code)};
      9:  {reg_we, reg_addr, reg_wdata} <= {1'b1, 3'd0, 8'(control)};
      default: ;
    endcase
  end

endmodule
