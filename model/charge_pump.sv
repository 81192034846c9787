`timescale 1ns/1fs

module charge_pump (
  input  logic up,
  input  logic dn,
  input  real  icp,
  input  real  vctrl,
  input  real  vlo,
  input  real  vmid,
  input  real  vhi,
  input  real  q_offset_vlo,
  input  real  q_offset_vmid,
  input  real  q_offset_vhi,
  input  real  reset_s,
  output real  i_out
);

  // net charge of equal UP and DN pulses, piecewise linear in vctrl
  function real q_offset(input real v);
    if (v <= vmid)
      return q_offset_vmid + (q_offset_vmid - q_offset_vlo) * (v - vmid) / (vmid - vlo);
    return q_offset_vmid + (q_offset_vhi - q_offset_vmid) * (v - vmid) / (vhi - vmid);
  endfunction

  // the offset charge flows while both switches are on, for the detector's reset pulse
  initial i_out = 0.0;
  always @(up or dn or icp)
    if (up === 1'b1 && dn === 1'b1) i_out = q_offset(vctrl) / reset_s;
    else if (up === 1'b1) i_out = icp;
    else if (dn === 1'b1) i_out = -icp;
    else i_out = 0.0;

endmodule
