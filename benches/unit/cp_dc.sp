* cp: DC output current of UP and DN against out (0.6-2.7 V) at codes 0, 7 and 15,
* Icp for all 16 codes at out = 1.65 V, and supply current with both currents in the dummy.
* ib: 20 uA sourced from vdd (the bias); out held by a source through 100 ohm.
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
iib vdd ib 20u
* logic inputs: gain x the 1.2 V supply (L) or the 3.3 V supply (H), set from .control
eup up 0 vddl 0 0
edn dn 0 vddl 0 0
* trim code t3..t0 from the value of vcode (0..15)
vcode code 0 0
bt0 t0 0 v = v(vddl)*(floor(v(code)+0.01) - 2*floor((v(code)+0.01)/2))
bt1 t1 0 v = v(vddl)*(floor((v(code)+0.01)/2) - 2*floor((v(code)+0.01)/4))
bt2 t2 0 v = v(vddl)*(floor((v(code)+0.01)/4) - 2*floor((v(code)+0.01)/8))
bt3 t3 0 v = v(vddl)*floor((v(code)+0.01)/8)
ecpoff cpoff 0 vdd 0 0
esbh sbh 0 vdd 0 0
vvctrl vctrl 0 1.65
vo vo 0 1.65
rso vo out 100
xcp vdd vddl 0 ib up dn t0 t1 t2 t3 cpoff sbh vctrl out cp
.control
set num_threads=1
foreach code 0 7 15
  alter vcode dc = $code
  * UP alone (DN in the dummy): current out of the pump into out
  alter eup gain = 1
  alter edn gain = 0
  dc vo 0.6 2.7 0.05
  let iu = i(vo)
  meas dc iu_mid find iu at=1.65
  let devu = vecmax(abs(iu/iu_mid - 1))*100
  echo code $code
  print iu[0] iu_mid iu[42] devu
  * DN alone: current drawn from out
  alter eup gain = 0
  alter edn gain = 1
  dc vo 0.6 2.7 0.05
  let idn = -i(vo)
  meas dc id_mid find idn at=1.65
  let devd = vecmax(abs(idn/id_mid - 1))*100
  print idn[0] id_mid idn[42] devd
end
* all 16 codes at out = 1.65 V
alter vo dc = 1.65
alter eup gain = 1
alter edn gain = 0
dc vcode 0 15 1
let icpu = i(vo)
set pu = $curplot
alter eup gain = 0
alter edn gain = 1
dc vcode 0 15 1
let icpd = -i(vo)
let icpu = {$pu}.icpu
let code = v(code)
let ideal = 24e-6*1.0968^code
let ratio = icpu/icpd
print code icpu icpd ideal ratio
let stepu = icpu[1,15]/icpu[0,14]
let stepd = icpd[1,15]/icpd[0,14]
print stepu stepd
let minstep = vecmin(stepu)
let maxstep = vecmax(stepu)
print minstep maxstep
* power at code 7, both currents in the dummy (idle between pulses); ib is the bias's
alter vcode dc = 7
alter edn gain = 0
op
let pw_vdd = -i(vvdd)*v(vdd)
let pw_vddl = -i(vvddl)*v(vddl)
print pw_vdd pw_vddl v(xcp.dum) v(xcp.yn) v(xcp.xn) v(xcp.zn) v(xcp.yp) v(xcp.xp) v(xcp.zp) v(ib)
.endc
.end
