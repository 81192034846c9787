* cml2cmos: duty, delay, power and input capacitance; standby current with ib off.
* Input: CML as sources (cm vdd-0.25 V, 350 mV per side, 40 ps edges) through 50 ohm.
* The input starts toggling at t = 0 (the ring just woken).
* Load: 20 fF (the clk_cmos copy; the divider's copy sees about 5 fF + wire, lighter).
.param fin=1.35g tin={1/fin} tr=40p
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Iib vdd ib 20u
Vp sp 0 PULSE({vdd-0.425} {vdd-0.075} 0 {tr} {tr} {tin/2-tr} {tin}) ac 1
Vn sn 0 PULSE({vdd-0.075} {vdd-0.425} 0 {tr} {tr} {tin/2-tr} {tin})
Rp sp inp 50
Rn sn inn 50
X1 vdd vddl 0 ib inp inn out cml2cmos
Cl out 0 20f
* rshunt: 1 Tohm on every node; the VBIC thermal nodes need it for the operating point at ff
.option rshunt=1e12
.control
set num_threads=1
option method=trap
op
print v(x1.fp) v(x1.gp) v(x1.en_b)
print -i(vddl)*v(vddl)*1e3
ac lin 3 1g 5g
let cin = imag(i(vp))/(2*3.14159265*frequency*vm(inp))
print abs(cin)
foreach f 0.3e9 1.35e9 1.6e9 3.2e9
  alterparam fin=$f
  reset
  * the self-bias settles in about 40 ns after the input starts: measure after 45 ns
  let tstop = 50n + 8/$f
  let tstep = 1/(50*$f)
  * the VBIC models need steps of at most a quarter of the 40 ps input edge
  let tmax = tstep
  if tmax > 10e-12
    let tmax = 10e-12
  end
  tran $&tstep $&tstop 0 $&tmax
  let vin = v(inp)-v(inn)
  let vo = v(out)-v(vddl)[0]/2
  meas tran tr1 when vo=0 rise=1 from=45n
  meas tran tr2 when vo=0 rise=5 from=45n
  * duty: high time over period, from the first fall after the fourth rise
  meas tran tf1 when vo=0 fall=1 from=$&tr1
  let duty = (tf1-tr1)/((tr2-tr1)/4)
  * out is the inverse of inp (three inverters): delay from inp falling through inn to out rising
  meas tran tinf when vin=0 fall=1 from=46n
  meas tran tout when vo=0 rise=1 from=$&tinf
  let tdel = (tout - tinf)*1e12
  echo "fin_ghz $f duty $&duty delay_ps $&tdel"
  meas tran ivdl avg i(vddl) from=$&tr1 to=$&tr2
  meas tran ivd avg i(vdd) from=$&tr1 to=$&tr2
  let pmw = -(ivdl*v(vddl)[0] + ivd*v(vdd)[0])*1e3
  print pmw
  meas tran gmax max v(x1.gp) from=$&tr1 to=$&tr2
  meas tran gmin min v(x1.gp) from=$&tr1 to=$&tr2
  let vce_a = v(x1.xtop)-v(x1.ta)
  let vce_e = v(x1.vce)-v(x1.ep)
  meas tran vcemax_a max vce_a from=$&tr1 to=$&tr2
  meas tran vcemax_e max vce_e from=$&tr1 to=$&tr2
end
alter iib dc=0
op
echo "standby (ib off):"
let istb_vddl_ua = -i(vddl)*1e6
let istb_vdd_ua = -i(vdd)*1e6
print v(x1.fp) v(x1.en_b) istb_vddl_ua istb_vdd_ua
.endc
