* cml_div4: counts right over input frequency; power, V_CE, input capacitance.
* Input: the ring's CML as sources (cm vdd-0.25 V, 350 mV per side, 40 ps edges) through 50 ohm.
* Load: op/on into cml2cmos (its emitter followers, about 2 fF) and 8 fF of wire: 10 fF a side.
.param fin=4g tin={1/fin} tr=40p
Vdd vdd 0 {vdd}
Iib vdd ib 20u
Vp sp 0 PULSE({vdd-0.425} {vdd-0.075} 0 {tr} {tr} {tin/2-tr} {tin}) ac 1
Vn sn 0 PULSE({vdd-0.075} {vdd-0.425} 0 {tr} {tr} {tin/2-tr} {tin})
Rp sp inp 50
Rn sn inn 50
X1 vdd 0 ib inp inn op on cml_div4
Clp op 0 10f
Cln on 0 10f
* rshunt: 1 Tohm on every node; the VBIC thermal nodes need it for the operating point at ff
.option rshunt=1e12
.control
set num_threads=1
option method=trap
* input capacitance per side at the operating point (sources at their t=0 level)
ac lin 3 1g 5g
let cin = imag(i(vp))/(2*3.14159265*frequency*vm(inp))
print abs(cin)
foreach f 0.5e9 1.0e9 2.0e9 3.2e9 4.3e9 5.4e9 6.5e9 8.0e9 10e9
  alterparam fin=$f
  reset
  let tstop = 4n + 48/$f
  let tstep = 1/(50*$f)
  * the VBIC models need steps of at most 2 ps: with 10 ps (a quarter of the 40 ps input
  * edge) the transient stops with 'timestep too small' at 0.5-2 GHz with ff devices
  let tmax = tstep
  if tmax > 2e-12
    let tmax = 2e-12
  end
  tran $&tstep $&tstop 0 $&tmax
  let vd = v(op)-v(on)
  meas tran tr4 when vd=0 rise=4
  meas tran tr8 when vd=0 rise=8
  let ratio = (tr8-tr4)*$f/4
  echo "fin_ghz $f ratio $&ratio"
  let ivd = -i(vdd)
  meas tran ivdd avg ivd from=$&tr4 to=$&tr8
  let pmw = ivdd*v(vdd)[0]*1e3
  print pmw
  meas tran swing pp v(op) from=$&tr4 to=$&tr8
  let vce_ef = v(x1.vce1)-v(x1.cp1)
  let vce_ck = v(x1.eam1)-v(x1.tm1)
  let vce_d = v(vdd)-v(x1.eam1)
  let vce_h = v(vdd)-v(x1.ebm1)
  let vce_d2 = v(vdd)-v(x1.eam2)
  meas tran vcemax_ef max vce_ef from=$&tr4 to=$&tr8
  meas tran vcemax_ck max vce_ck from=$&tr4 to=$&tr8
  meas tran vcemax_d max vce_d from=$&tr4 to=$&tr8
  meas tran vcemax_h max vce_h from=$&tr4 to=$&tr8
  meas tran vcemax_d2 max vce_d2 from=$&tr4 to=$&tr8
end
.endc
