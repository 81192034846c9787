* cp_sampler and the filter across standby: ping-pong with no pump pulses, standby from the falling
* edge at 35 ns, transparent from 245 ns and ping-pong from 275 ns (modes set 0.2 ns after those
* edges, as the logic sets them). The filter starts at 1.25 V (vlo), where the well nwh swings 2 V (vdd to vctrl and back).
* Figures: how far c1n and vctrl move across standby entry (30 to 230 ns) and wake (230 to 300 ns).
* ref 100 MHz through 50 Ohm with 100 ps edges; up and dn low; trim code 7. The pump's 20 uA comes
* through 442 um of rppd from vdd and the presets from sources through 1 kOhm (the bias followers'
* worst case): with the bias cell in, its HBT finds no operating point in this deck.
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Xrib vdd ib_cp 0 rppd w=1e-6 l=442e-6 m=1 b=0
Vlo vlos 0 1.25
Vmid vmids 0 1.65
Vhi vhis 0 2.05
Rlo vlos vlo 1k
Rmid vmids vmid 1k
Rhi vhis vhi 1k
Vref refs 0 pulse(0 {vddl} 0 100p 100p 4.9n 10n)
Rref refs ref 50
Rup up 0 1k
Rdn dn 0 1k
Vt0 t0s 0 {vddl}
Rt0 t0s t0 1k
Vt1 t1s 0 {vddl}
Rt1 t1s t1 1k
Vt2 t2s 0 {vddl}
Rt2 t2s t2 1k
Rt3 t3 0 1k
Vm1 m1s 0 pwl(0 {vddl} 245.2n {vddl} 245.3n 0 275.2n 0 275.3n {vddl})
Rm1 m1s m1 1k
Vm0 m0s 0 pwl(0 0 35.2n 0 35.3n {vddl} 275.2n {vddl} 275.3n 0)
Rm0 m0s m0 1k
Vp0 p0s 0 {vddl}
Rp0 p0s ps0 1k
Rp1 ps1 0 1k
Xc vdd vddl 0 ib_cp up dn t0 t1 t2 t3 ref m1 m0 ps1 ps0 vlo vmid vhi vctrl c1n cp_sampler
Xf vctrl c1n 0 lpf
Cv2i vctrl 0 20f
.ic v(vctrl)=1.25 v(c1n)=1.25 v(xc.out)=1.25 v(xc.xsamp.csa)=1.25 v(xc.xsamp.csb)=1.25
* 10 GOhm from every node to ground: without it the operating point fails and the transient op
* that stands in drops the .ic values; on C1 it moves c1n by under 1 uV in the run
.options method=trap rshunt=1e10 reltol=1e-4 abstol=1e-12 vntol=1e-7
.save v(vctrl) v(c1n) v(xc.xsamp.nwh) v(xc.sbh) v(xc.out) v(ib_cp)
.tran 50p 300n 0 200p
.control
set num_threads=1
run
meas tran c1n_30 find v(c1n) at=30n
meas tran c1n_230 find v(c1n) at=230n
meas tran c1n_300 find v(c1n) at=300n
meas tran vc_30 find v(vctrl) at=30n
meas tran vc_230 find v(vctrl) at=230n
meas tran vc_300 find v(vctrl) at=300n
meas tran nwh_230 find v(xc.xsamp.nwh) at=230n
meas tran nwh_300 find v(xc.xsamp.nwh) at=300n
meas tran ib_node find v(ib_cp) at=100n
let entry_c1n_mv = (c1n_230 - c1n_30) * 1e3
let wake_c1n_mv = (c1n_300 - c1n_230) * 1e3
let entry_vc_mv = (vc_230 - vc_30) * 1e3
let wake_vc_mv = (vc_300 - vc_230) * 1e3
print entry_c1n_mv wake_c1n_mv entry_vc_mv wake_vc_mv
.endc
.end
