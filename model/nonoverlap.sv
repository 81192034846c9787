`timescale 1ns/1fs

module nonoverlap (
  input  logic       ref_buf,
  input  logic [1:0] mode,
  input  logic [1:0] preset_sel,
  output logic [1:0] qmode,
  output logic [1:0] qpreset,
  output logic       toggle
);

  initial begin
    qmode = 2'b00;
    qpreset = 2'b01;
    toggle = 1'b0;
  end

  always @(negedge ref_buf) begin
    if (!$isunknown(mode)) qmode <= mode;
    if (!$isunknown(preset_sel)) qpreset <= preset_sel;
    toggle <= ~toggle;
  end

endmodule
