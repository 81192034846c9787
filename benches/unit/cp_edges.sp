* cp: delay from each edge of a lone UP or DN pulse to the switch gate that it moves, and the
* pulse's charge, for widths of 150, 250, 500 and 1000 ps at code 7. The start is the dummy
* switch turning off (gup_d rising, gdn_d falling), the end the out switch turning off (gup_o
* rising, gdn_o falling), both at vdd/2 from the input at vddl/2. Equal start and end delays
* keep the charge proportional to the width. Load as in cp_tran.
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
iib vdd ib 20u
vt0 t0 0 {vddl}
vt1 t1 0 {vddl}
vt2 t2 0 {vddl}
vt3 t3 0 0
vcpoff cpoff 0 0
vsbh sbh 0 0
vvctrl vctrl 0 1.65
* UP alone at 5, 15, 25 and 35 ns, then DN alone at 45, 55, 65 and 75 ns
vup upg 0 pwl(0 0 5n 0 5.1n {vddl} 5.15n {vddl} 5.25n 0 15n 0 15.1n {vddl} 15.25n {vddl} 15.35n 0
+ 25n 0 25.1n {vddl} 25.5n {vddl} 25.6n 0 35n 0 35.1n {vddl} 36n {vddl} 36.1n 0)
vdn dng 0 pwl(0 0 45n 0 45.1n {vddl} 45.15n {vddl} 45.25n 0 55n 0 55.1n {vddl} 55.25n {vddl} 55.35n 0
+ 65n 0 65.1n {vddl} 65.5n {vddl} 65.6n 0 75n 0 75.1n {vddl} 76n {vddl} 76.1n 0)
rup upg up 50
rdn dng dn 50
cup up 0 5f
cdn dn 0 5f
xcp vdd vddl 0 ib up dn t0 t1 t2 t3 cpoff sbh vctrl out cp
vq out outq 0
cwire outq 0 50f
xrl outq ncs 0 rppd w=1e-6 l=3.4e-6 m=1 b=0
xcs ncs 0 cap_cmim w=20e-6 l=20e-6 m=1
rhold outq vhold 1g
vhold vhold 0 1.65
.control
set num_threads=1
tran 2p 85n
let hv = v(vdd)[0]/2
let hl = v(vddl)[0]/2
let iq = i(vq)
* a pulse that never turns the out switch on stops the run at its measure
foreach k 0 1 2 3
  let t0 = 4.5n + $k*10n
  let t1 = t0 + 10n
  meas tran a when v(up)=$&hl rise=1 from=$&t0 to=$&t1
  meas tran b when v(up)=$&hl fall=1 from=$&t0 to=$&t1
  meas tran s when v(xcp.gup_d)=$&hv rise=1 from=$&t0 to=$&t1
  meas tran e when v(xcp.gup_o)=$&hv rise=1 from=$&t0 to=$&t1
  meas tran q integ iq from=$&t0 to=$&t1
  let w = (b - a)*1e12
  let ds = (s - a)*1e12
  let de = (e - b)*1e12
  let qf = q*1e15
  echo up width $&w ps start $&ds ps end $&de ps charge $&qf fC
end
foreach k 0 1 2 3
  let t0 = 44.5n + $k*10n
  let t1 = t0 + 10n
  meas tran a when v(dn)=$&hl rise=1 from=$&t0 to=$&t1
  meas tran b when v(dn)=$&hl fall=1 from=$&t0 to=$&t1
  meas tran s when v(xcp.gdn_d)=$&hv fall=1 from=$&t0 to=$&t1
  meas tran e when v(xcp.gdn_o)=$&hv fall=1 from=$&t0 to=$&t1
  meas tran q integ iq from=$&t0 to=$&t1
  let w = (b - a)*1e12
  let ds = (s - a)*1e12
  let de = (e - b)*1e12
  let qf = q*1e15
  echo dn width $&w ps start $&ds ps end $&de ps charge $&qf fC
end
.endc
.end
