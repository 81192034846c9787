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
  input  real  shape_50ps,
  input  real  shape_100ps,
  input  real  shape_250ps,
  input  real  shape_500ps,
  output real  i_out
);

  // net charge of equal UP and DN pulses, piecewise linear in vctrl
  function real q_offset(input real v);
    if (v <= vmid)
      return q_offset_vmid + (q_offset_vmid - q_offset_vlo) * (v - vmid) / (vmid - vlo);
    return q_offset_vmid + (q_offset_vhi - q_offset_vmid) * (v - vmid) / (vhi - vmid);
  endfunction

  // a lone switch's current falls as its pulse goes on: icp is the gain of
  // short pulses, and from 50, 100, 250 and 500 ps it is icp times its shape
  real  scale;
  int   pulse;
  logic alone;

  task drive();
    if (up === 1'b1 && dn === 1'b1) i_out = q_offset(vctrl) / reset_s;
    else if (up === 1'b1) i_out = icp * scale;
    else if (dn === 1'b1) i_out = -icp * scale;
    else i_out = 0.0;
  endtask

  task automatic follow(input int id);
    #0.05 if (id != pulse) return;
    scale = shape_50ps; drive();
    #0.05 if (id != pulse) return;
    scale = shape_100ps; drive();
    #0.15 if (id != pulse) return;
    scale = shape_250ps; drive();
    #0.25 if (id != pulse) return;
    scale = shape_500ps; drive();
  endtask

  // the offset charge flows while both switches are on, for the detector's reset pulse
  initial begin
    i_out = 0.0;
    scale = 1.0;
    pulse = 0;
    alone = 1'b0;
  end

  always @(up or dn or icp) begin
    if ((up === 1'b1) != (dn === 1'b1)) begin
      if (!alone) begin
        pulse++;
        scale = 1.0;
        fork follow(pulse); join_none
      end
      alone = 1'b1;
    end else begin
      alone = 1'b0;
      pulse++;
    end
    drive();
  end

endmodule
