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

  // the logic changes the modes at ref's falling edge, so they pass straight through;
  // an unknown level before the logic's reset is not passed on
  always @(mode) if (!$isunknown(mode)) qmode = mode;
  always @(preset_sel) if (!$isunknown(preset_sel)) qpreset = preset_sel;

  always @(negedge ref_buf) toggle <= ~toggle;

endmodule
