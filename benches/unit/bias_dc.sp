* bias: operating point at one corner. Each ib_* into a 0.9 V source (the
* middle of the receiving diodes' 0.4-1.6 V), two outputs swept over 0.4-1.6 V
* (ib_ring for the six switched outputs, ib_cp for the seventh);
* presets unloaded (the loop filter's C1 draws no DC); supply current.
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vsb sb 0 0
Vcp ib_cp 0 0.9
Vv2i ib_v2i 0 0.9
Vring ib_ring 0 0.9
Vdiv ib_div 0 0.9
Vbuf ib_buf 0 0.9
Vc1 ib_c2c1 0 0.9
Vc2 ib_c2c2 0 0.9
.csparam vnom={vdd}
Xb vdd vddl 0 sb ib_cp ib_v2i ib_ring ib_div ib_buf ib_c2c1 ib_c2c2 vlo vmid vhi bias
.control
set num_threads=1
op
let icp=i(vcp)*1e6
let iv2i=i(vv2i)*1e6
let iring=i(vring)*1e6
let idiv=i(vdiv)*1e6
let ibuf=i(vbuf)*1e6
let ic1=i(vc1)*1e6
let ic2=i(vc2)*1e6
echo "ib_* (uA) cp $&icp v2i $&iv2i ring $&iring div $&idiv buf $&ibuf c2c1 $&ic1 c2c2 $&ic2"
print v(vlo) v(vmid) v(vhi) v(vmid)-v(vlo) v(vhi)-v(vmid)
* internal nodes
print v(xb.vhi_r) v(xb.vmid_r) v(xb.vlo_r) v(xb.vq) v(xb.rc)
print v(xb.vn) v(xb.vg) v(xb.vpc) v(xb.a1) v(xb.c1) v(xb.st) v(xb.gn_hi) v(xb.gp_lo) v(xb.gn_lo) v(xb.gp_hi) v(xb.t_hi) v(xb.y_lo) v(xb.m_lo) v(xb.m_hi) v(xb.m_mid)
let pbias = 1e3*(-i(vdd)*vnom - vnom*(icp+iv2i+iring+idiv+ibuf+ic1+ic2)*1e-6)
let pl = -i(vddl)*1e9
echo "power without the seven outputs: $&pbias mW (vddl draws $&pl nA)"
dc vring 0.4 1.6 0.05
let ir = i(vring)
meas dc imin min ir
meas dc imax max ir
let dev = (imax-imin)/(0.5*(imax+imin))*100
let a1 = imin*1e6
let a2 = imax*1e6
echo "ib_ring over 0.4-1.6 V: $&a1 to $&a2 uA, spread $&dev %"
dc vcp 0.4 1.6 0.05
let ic = i(vcp)
meas dc cmin min ic
meas dc cmax max ic
let cdev = (cmax-cmin)/(0.5*(cmax+cmin))*100
let c1 = cmin*1e6
let c2 = cmax*1e6
echo "ib_cp over 0.4-1.6 V: $&c1 to $&c2 uA, spread $&cdev %"
* supply: vdd 5 % either side of the corner's value (the supply range at tt; at ss and ff
* one side lies outside it)
let v1 = 0.95*vnom
let v2 = 1.05*vnom
let vs = 0.05*vnom
dc vdd $&v1 $&v2 $&vs
let iring = i(vring)*1e6
print iring v(vlo) v(vmid) v(vhi)
.endc
