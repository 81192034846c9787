* cp_sampler with the drawn pump and the lpf, idle: up = dn = 0, trim code 7, ping-pong after one
* preset cycle (vmid). With no pump pulses the filter should hold; vctrl and c1n are read at 40 and
* 59 ns. (ref 100 MHz through 50 Ohm with 100 ps edges; ib 20 uA sourced as the bias does.)
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Iib vdd ib 20u
Vref refs 0 pulse(0 {vddl} 0 100p 100p 4.9n 10n)
Rref refs ref 50
Vm1 m1s 0 pwl(0 0 11n 0 11.1n {vddl})
Vlo vlo 0 1.25
Vmid vmid 0 1.65
Vhi vhi 0 2.05
Rm1 m1s m1 50
Xc vdd vddl 0 ib 0 0 vddl vddl vddl 0 ref m1 0 0 vddl vlo vmid vhi vctrl c1n cp_sampler
Xf vctrl c1n 0 lpf
.ic v(vctrl)=1.65 v(c1n)=1.65 v(xc.out)=1.65 v(xc.xsamp.csa)=1.65 v(xc.xsamp.csb)=1.65
.options method=trap
.tran 50p 60n
.control
set num_threads=1
run
meas tran vc_end find v(vctrl) at=59n
meas tran vc_40 find v(vctrl) at=40n
meas tran c1n_end find v(c1n) at=59n
meas tran out_end find v(xc.out) at=59n
* mean current the filter lost since the preset released it (15 ns), as C1 (30 pF) sees it
let i_loss_ua = (1.65 - c1n_end) * 30p / 44n * 1e6
print i_loss_ua
.endc
.end
