* bias: standby on and off. Each ib_* feeds the receiving block's NMOS diode
* (sg13_hv 2u/1u) through a 0 V meter. sb (1.2 V logic) from 50 ohm with
* 100 ps edges: high at 1 us (standby), low at 3 us (wake).
* Figures: each switched current in standby (under 10 nA), ib_cp, ib_v2i and vmid in
* standby, and the time from sb's fall until each switched current stays within 1 % of
* its final value (under 200 ns); how far ib_cp and ib_v2i move across both edges.
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vsbs sbs 0 PWL(0 0 1u 0 1.0001u {vddl} 3u {vddl} 3.0001u 0)
Rsb sbs sb 50
Vm_cp ib_cp d_cp 0
XD_cp d_cp d_cp 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
Vm_v2i ib_v2i d_v2i 0
XD_v2i d_v2i d_v2i 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
Vm_ring ib_ring d_ring 0
XD_ring d_ring d_ring 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
Vm_div ib_div d_div 0
XD_div d_div d_div 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
Vm_buf ib_buf d_buf 0
XD_buf d_buf d_buf 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
Vm_c1 ib_c2c1 d_c1 0
XD_c1 d_c1 d_c1 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
Vm_c2 ib_c2c2 d_c2 0
XD_c2 d_c2 d_c2 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
Xb vdd vddl 0 sb ib_cp ib_v2i ib_ring ib_div ib_buf ib_c2c1 ib_c2c2 vlo vmid vhi bias
.control
set num_threads=1
tran 0.2n 4.5u
meas tran vmid_on find v(vmid) at=0.99u
meas tran vmid_sb find v(vmid) at=2.9u
meas tran icp_on find i(vm_cp) at=0.99u
meas tran icp_sb find i(vm_cp) at=2.9u
meas tran icp_max max i(vm_cp) from=0.9u to=4.5u
meas tran icp_min min i(vm_cp) from=0.9u to=4.5u
let dcp = 100*(icp_max-icp_min)/icp_on
let icpu = icp_sb*1e6
echo "in standby: ib_cp $&icpu uA (moves $&dcp % peak to peak across both edges), vmid $&vmid_sb V (on: $&vmid_on V)"
meas tran iv2i_on find i(vm_v2i) at=0.99u
meas tran iv2i_sb find i(vm_v2i) at=2.9u
meas tran iv2i_max max i(vm_v2i) from=0.9u to=4.5u
meas tran iv2i_min min i(vm_v2i) from=0.9u to=4.5u
let dv2i = 100*(iv2i_max-iv2i_min)/iv2i_on
let iv2iu = iv2i_sb*1e6
echo "in standby: ib_v2i $&iv2iu uA (moves $&dv2i % peak to peak across both edges)"
foreach o ring div buf c1 c2
  let i_$o = i(vm_$o)
  meas tran off_$o find i_$o at=2.9u
  meas tran fin_$o find i_$o at=4.5u
  let e_$o = abs(i_$o/fin_$o - 1) - 0.01
  meas tran t_$o when e_$o=0 cross=last from=3u
  let tw = (t_$o - 3u)*1e9
  let off_na = off_$o*1e9
  let fin_ua = fin_$o*1e6
  echo "ib_$o: standby $&off_na nA; final $&fin_ua uA; within 1 % $&tw ns after wake"
end
.endc
