* cp: standby hold. cpoff high, up = dn = 0, code 7; sbh rises at 20 ns (50 ohm, 100 ps edge).
* The buffer takes vctrl and drives out, so the sampler's capacitor (1 kohm rppd + 0.6 pF cap_cmim)
* settles to vctrl. Prints the hold error at 300 ns and the current drawn from vctrl with sbh
* low (before 20 ns) and high (250-300 ns). out starts at 1.65 V (1 Gohm, only to set the start point).
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
iib vdd ib 20u
vcode code 0 7
bt0 t0 0 v = v(vddl)*(floor(v(code)+0.01) - 2*floor((v(code)+0.01)/2))
bt1 t1 0 v = v(vddl)*(floor((v(code)+0.01)/2) - 2*floor((v(code)+0.01)/4))
bt2 t2 0 v = v(vddl)*(floor((v(code)+0.01)/4) - 2*floor((v(code)+0.01)/8))
bt3 t3 0 v = v(vddl)*floor((v(code)+0.01)/8)
vup up 0 0
vdn dn 0 0
ecpoff cpoff 0 vdd 0 1
vsbhs sbhs 0 pwl(0 0 20n 0 20.1n 1)
bsbh sbhx 0 v = v(sbhs)*v(vdd)
rsbh sbhx sbh 50
vvctrl vctrl 0 1.25
xcp vdd vddl 0 ib up dn t0 t1 t2 t3 cpoff sbh vctrl out cp
cwire out 0 50f
xrl out ncs 0 rppd w=1e-6 l=3.4e-6 m=1 b=0
xcs ncs 0 cap_cmim w=20e-6 l=20e-6 m=1
rhold out vhold 1g
vhold vhold 0 1.65
.control
set num_threads=1
foreach vc 0.9 1.25 1.65 2.05 2.4
  alter vvctrl dc = $vc
  tran 100p 300n
  echo vctrl $vc V
  meas tran vcs_end find v(ncs) at=300n
  meas tran vcs_100 find v(ncs) at=120n
  meas tran ivc0 avg i(vvctrl) from=5n to=19n
  meas tran ivc1 avg i(vvctrl) from=250n to=300n
  let hold_err_mv = (vcs_end - $vc)*1000
  let err_100ns_mv = (vcs_100 - $vc)*1000
  let ivctrl_sbh0 = -ivc0
  let ivctrl_sbh1 = -ivc1
  print hold_err_mv err_100ns_mv ivctrl_sbh0 ivctrl_sbh1
end
.endc
.end
