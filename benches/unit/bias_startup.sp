* bias: start-up. Two copies of the bias, each with its own supplies ramped
* from 0: copy a in 10 us, copy b in 10 ns (vddl with vdd). sb low. Each
* ib_* into the receiving block's NMOS diode (sg13_hv 2u/1u); presets
* unloaded. Figures: for each copy, the time from the start of the ramp
* until ib_ring and vmid stay within 1 % of their final values, and the
* final values (the core must never stay at zero current).
Vdda vdda 0 PWL(0 0 10u {vdd})
Vddla vddla 0 PWL(0 0 10u {vddl})
Vddb vddb 0 PWL(0 0 10n {vdd})
Vddlb vddlb 0 PWL(0 0 10n {vddl})
.subckt rx ib
XD ib ib 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
.ends
Xa vdda vddla 0 0 a_cp a_v2i a_ring a_div a_buf a_c1 a_c2 a_vlo a_vmid a_vhi bias
XRa1 a_cp rx
XRa2 a_v2i rx
XRa3 a_ring rx
XRa4 a_div rx
XRa5 a_buf rx
XRa6 a_c1 rx
XRa7 a_c2 rx
Xb vddb vddlb 0 0 b_cp b_v2i b_ring b_div b_buf b_c1 b_c2 b_vlo b_vmid b_vhi bias
XRb1 b_cp rx
XRb2 b_v2i rx
XRb3 b_ring rx
XRb4 b_div rx
XRb5 b_buf rx
XRb6 b_c1 rx
XRb7 b_c2 rx
.control
set num_threads=1
tran 5n 30u
* the ring's bias diode voltage stands for its current (square law, monotonic)
meas tran fr_a find v(a_ring) at=30u
meas tran fm_a find v(a_vmid) at=30u
meas tran fr_b find v(b_ring) at=30u
meas tran fm_b find v(b_vmid) at=30u
let er_a = abs(v(a_ring)/fr_a - 1) - 0.01
let er_b = abs(v(b_ring)/fr_b - 1) - 0.01
let em_a = abs(v(a_vmid)/fm_a - 1) - 0.01
let em_b = abs(v(b_vmid)/fm_b - 1) - 0.01
meas tran tr_a when er_a=0 cross=last
meas tran tr_b when er_b=0 cross=last
meas tran tm_a when em_a=0 cross=last
meas tran tm_b when em_b=0 cross=last
meas tran ia_mid find i(vdda) at=5u
let ia = -ia_mid*1e6
echo "10 us ramp: ib_ring diode within 1 % at $&tr_a s, vmid within 1 % at $&tm_a s; final vmid $&fm_a V; supply at mid-ramp $&ia uA"
echo "10 ns ramp: ib_ring diode within 1 % at $&tr_b s, vmid within 1 % at $&tm_b s; final vmid $&fm_b V"
.endc
