* preset mode with the filter: vctrl and C1's node start at 0.9 V (the window's low end) and are
* preset to vhi (2.05 V, from the bias follower's worst 1 kOhm). ps = 10 from the start; m1 m0 go
* from 11 (standby) to 00 0.2 ns after the first falling reference edge (5 ns), as the logic sets
* them. Figures: when c1n and vctrl come within 10 mV of vhi, and c1n at 300 ns, from the preset
* gates' turn-on.
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vref refs 0 pulse(0 {vddl} 0 100p 100p 4.9n 10n)
Rref refs ref 50
Vm1 m1s 0 pwl(0 {vddl} 5.2n {vddl} 5.3n 0)
Rm1 m1s m1 50
Vm0 m0s 0 pwl(0 {vddl} 5.2n {vddl} 5.3n 0)
Rm0 m0s m0 50
Vp1 p1s 0 {vddl}
Rp1 p1s ps1 50
Rp0 ps0 0 50
Vlo vlos 0 1.25
Vmid vmids 0 1.65
Vhi vhis 0 2.05
Rlo vlos vlo 1k
Rmid vmids vmid 1k
Rhi vhis vhi 1k
Rout out vmids 1G
Xnov vdd vddl 0 ref m1 m0 ps1 ps0 pma pmab pmb pmbb sha shab shb shbb pre preb plo plob pmid pmidb phi phib cpoff sbh sbhb nonoverlap
Xs vdd 0 out vctrl c1n vlo vmid vhi pma pmab pmb pmbb sha shab shb shbb pre preb plo plob pmid pmidb phi phib sbh sbhb sampler
Xf vctrl c1n 0 lpf
Cv2i vctrl 0 20f
Ccp cpoff 0 20f
Csb sbh 0 20f
.ic v(vctrl)=0.9 v(c1n)=0.9 v(xs.csa)=0.9 v(xs.csb)=0.9
.options method=trap
.save v(vctrl) v(c1n) v(pre) v(phi)
.tran 50p 300n
.control
set num_threads=1
run
meas tran t_pre when v(pre)=1.65 rise=1
meas tran t_c1n_10mv when v(c1n)=2.04 rise=1
meas tran t_vc_10mv when v(vctrl)=2.04 rise=1
meas tran c1n_end find v(c1n) at=300n
let settle_10mv_ns = (t_c1n_10mv - t_pre) * 1e9
let vc_10mv_ns = (t_vc_10mv - t_pre) * 1e9
print settle_10mv_ns vc_10mv_ns c1n_end
.endc
.end
