`timescale 1ns/1ps

module euclase_logic #(
  parameter int BIAS_WAIT    = 200,
  parameter int STEP_WAIT    = 30,
  parameter int SEARCH_COUNT = 128,
  parameter int TRIM_COUNT   = 256,
  parameter int LOCK_COUNT   = 64,
  parameter int ACQ_TIMEOUT  = 1600,
  parameter int WAKE_WAIT    = 20
) (
  input  logic       \ref ,
  input  logic       fdiv,
  input  logic       late,
  input  logic       rst_n,
  input  logic       reg_we,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic [4:0] band,
  output logic [3:0] trim,
  output logic [2:0] msel,
  output logic       div_hold,
  output logic       pfd_rst,
  output logic [1:0] mode,
  output logic [1:0] preset_sel,
  output logic       sb,
  output logic       lock,
  output logic       cal_done,
  output logic       cal_fail,
  output logic       lol
);

  // fdiv reaches about 350 MHz, so 11 bits hold a 256-cycle window with room to spare
  localparam int WIDTH = 11;

  localparam logic [2:0] CONTROL = 3'd0;
  localparam logic [2:0] M       = 3'd1;
  localparam logic [2:0] BAND    = 3'd2;
  localparam logic [2:0] TRIM    = 3'd3;
  localparam logic [2:0] STATUS  = 3'd4;

  logic             clk;
  logic             reset_meta;
  logic             rst_ref_n;
  logic [WIDTH-1:0] count;

  logic [5:0]       control;
  logic [3:0]       m_value;
  logic             m_change;
  logic [4:0]       band_written;
  logic [3:0]       trim_written;
  logic             m_valid;
  logic             lol_set;

  assign clk = \ref ;

  // reset released on a rising ref edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reset_meta <= 1'b0;
      rst_ref_n  <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      rst_ref_n  <= reset_meta;
    end

  // register write port
  assign m_valid = reg_wdata >= 8'd4 && reg_wdata <= 8'd8;

  always_ff @(posedge clk or negedge rst_ref_n)
    if (!rst_ref_n) begin
      control      <= '0;
      m_value      <= 4'd8;
      m_change     <= 1'b0;
      band_written <= 5'd16;
      trim_written <= 4'd7;
    end else begin
      m_change <= 1'b0;
      if (reg_we)
        case (reg_addr)
          CONTROL: control <= reg_wdata[5:0];
          M:
            if (m_valid) begin
              m_value  <= reg_wdata[3:0];
              m_change <= reg_wdata[3:0] != m_value;
            end
          BAND:    band_written <= reg_wdata[4:0];
          TRIM:    trim_written <= reg_wdata[3:0];
          default: ;
        endcase
    end

  always_ff @(posedge clk or negedge rst_ref_n)
    if (!rst_ref_n)                                     lol <= 1'b0;
    else if (lol_set)                                   lol <= 1'b1;
    else if (reg_we && reg_addr == STATUS && reg_wdata[3]) lol <= 1'b0;

  // read port
  always_comb
    case (reg_addr)
      CONTROL: reg_rdata = {2'b0, control};
      M:       reg_rdata = {4'b0, m_value};
      BAND:    reg_rdata = {3'b0, band};
      TRIM:    reg_rdata = {4'b0, trim};
      STATUS:  reg_rdata = {4'b0, lol, cal_fail, cal_done, lock};
      default: reg_rdata = '0;
    endcase

  euclase_fdiv_count #(
    .WIDTH (WIDTH)
  ) fdiv_count (
    .fdiv      (fdiv),
    .rst_n     (rst_n),
    .clk       (clk),
    .rst_ref_n (rst_ref_n),
    .count     (count)
  );

  euclase_sequencer #(
    .BIAS_WAIT    (BIAS_WAIT),
    .STEP_WAIT    (STEP_WAIT),
    .SEARCH_COUNT (SEARCH_COUNT),
    .TRIM_COUNT   (TRIM_COUNT),
    .LOCK_COUNT   (LOCK_COUNT),
    .ACQ_TIMEOUT  (ACQ_TIMEOUT),
    .WAKE_WAIT    (WAKE_WAIT),
    .WIDTH        (WIDTH)
  ) sequencer (
    .clk           (clk),
    .rst_n         (rst_ref_n),
    .enable        (control[0]),
    .standby       (control[1]),
    .auto_recal    (control[2]),
    .band_override (control[3]),
    .trim_override (control[4]),
    .skip_cal      (control[5]),
    .m_value       (m_value),
    .m_change      (m_change),
    .band_written  (band_written),
    .trim_written  (trim_written),
    .late          (late),
    .count         (count),
    .band          (band),
    .trim          (trim),
    .msel          (msel),
    .mode          (mode),
    .preset_sel    (preset_sel),
    .div_hold      (div_hold),
    .pfd_rst       (pfd_rst),
    .sb            (sb),
    .lock          (lock),
    .cal_done      (cal_done),
    .cal_fail      (cal_fail),
    .lol_set       (lol_set)
  );

endmodule
