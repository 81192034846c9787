* cml_buf: output swing at the far end of the clock net, power, input capacitance, V_CE.
* Input: the ring's CML as sources (cm vdd-0.25 V, 350 mV per side, 40 ps edges) through 50 ohm.
* Load a side: 200 um of wire (0.2 fF/um, 0.1 ohm/um) as a 4-section RC ladder, then 100 fF.
.param fin=3.2g tin={1/fin} tr=40p
Vdd vdd 0 {vdd}
Iib vdd ib 20u
Vp sp 0 PULSE({vdd-0.425} {vdd-0.075} 0 {tr} {tr} {tin/2-tr} {tin}) ac 1
Vn sn 0 PULSE({vdd-0.075} {vdd-0.425} 0 {tr} {tr} {tin/2-tr} {tin})
Rp sp inp 50
Rn sn inn 50
X1 vdd 0 ib inp inn op on cml_buf
.subckt wire200 a b
C0 a 0 5f
R1 a n1 5
C1 n1 0 10f
R2 n1 n2 5
C2 n2 0 10f
R3 n2 n3 5
C3 n3 0 10f
R4 n3 b 5
C4 b 0 5f
.ends
Xwp op fp wire200
Xwn on fn wire200
Cfp fp 0 100f
Cfn fn 0 100f
* rshunt: 1 Tohm on every node; the VBIC thermal nodes need it for the operating point at ff
.option rshunt=1e12
.control
set num_threads=1
option method=trap
ac lin 3 1g 5g
let cin = imag(i(vp))/(2*3.14159265*frequency*vm(inp))
print abs(cin)
foreach f 1.6e9 3.2e9 4.3e9
  alterparam fin=$f
  reset
  let tstop = 3n + 20/$f
  let tstep = 1/(50*$f)
  * the VBIC models need steps of at most a quarter of the 40 ps input edge
  let tmax = tstep
  if tmax > 10e-12
    let tmax = 10e-12
  end
  tran $&tstep $&tstop 0 $&tmax
  let vd = v(fp)-v(fn)
  meas tran t1 when vd=0 rise=3
  meas tran t2 when vd=0 rise=13
  meas tran swp pp v(fp) from=$&t1 to=$&t2
  meas tran swn pp v(fn) from=$&t1 to=$&t2
  meas tran swd pp vd from=$&t1 to=$&t2
  let ivd = -i(vdd)
  meas tran ivdd avg ivd from=$&t1 to=$&t2
  let pmw = ivdd*v(vdd)[0]*1e3
  let vce_o = v(x1.vtop)-v(x1.t)
  let vce_e = v(x1.vce)-v(x1.bp)
  meas tran vcemax_o max vce_o from=$&t1 to=$&t2
  meas tran vcemax_e max vce_e from=$&t1 to=$&t2
  meas tran vcm avg v(fp) from=$&t1 to=$&t2
  echo "fin_ghz $f swing_se_v $&swp $&swn pmw $&pmw"
end
.endc
