* cml_buf: swing at the far end of the clock net, power, input capacitance and V_CE, driven by ring-like CML
.param fin=3.2g

* ring-like CML: one HBT stage on the ring's 190 ohm loads with the ring's node
* capacitance, 0.4 mA standing in each load (0.40 V p-p differential at 3.2 GHz)
.subckt ringcml vdd op on tref params: f=3.2g
vb1 b1s 0 sin({vdd-0.8} 0.1 {f})
vb2 b2s 0 sin({vdd-0.8} -0.1 {f})
rb1 b1s b1 50
rb2 b2s b2 50
xq1 on b1 t 0 npn13G2 Nx=2
xq2 op b2 t 0 npn13G2 Nx=2
xrl1 vdd op 0 rppd w=4u l=2.7u m=1 b=0
xrl2 vdd on 0 rppd w=4u l=2.7u m=1 b=0
xc1 op 0 cap_cmim w=13u l=13u m=1
xc2 on 0 cap_cmim w=13u l=13u m=1
xmr tref tref 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xmt t tref 0 0 sg13_hv_nmos w=140u l=1u ng=14 m=1
xms1 op tref 0 0 sg13_hv_nmos w=40u l=1u ng=4 m=1
xms2 on tref 0 0 sg13_hv_nmos w=40u l=1u ng=4 m=1
.ends

Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Iib vdd ib 20u
Iref vdrv tref 20u
Xring vdrv inp inn tref ringcml f={fin}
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
foreach f 1.6e9 3.2e9 4.3e9
  alterparam fin=$f
  reset
  let tstop = 3n + 20/$f
  let tstep = 1/(50*$f)
  * the VBIC models need steps of at most 10 ps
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
  * every npn13G2's V_CE
  let vce_qo1 = v(on)-v(x1.t)
  let vce_qo2 = v(op)-v(x1.t)
  let vce_qe1 = v(x1.vce)-v(x1.bp)
  let vce_qe2 = v(x1.vce)-v(x1.bn)
  meas tran vce_qo1_max max vce_qo1 from=1n
  meas tran vce_qo2_max max vce_qo2 from=1n
  meas tran vce_qe1_max max vce_qe1 from=1n
  meas tran vce_qe2_max max vce_qe2 from=1n
  meas tran vcm avg v(fp) from=$&t1 to=$&t2
  echo "fin_ghz $f swing_se_v $&swp $&swn pmw $&pmw"
end
.endc
