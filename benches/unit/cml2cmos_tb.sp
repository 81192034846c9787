* cml2cmos at 3.2 GHz from ring-like CML, loaded as the fabric loads clkcmos, through standby and wake
.param fin=3.2g tsb=1u twk=1.1u

* ring-like CML: one HBT stage on the ring's 190 ohm loads with the ring's node
* capacitance, 0.4 mA standing in each load; 0.40 V p-p differential and 57 ps
* 20-80 % at 3.2 GHz (the ring itself: 0.42 V, 66 ps at 3.37 GHz, tt)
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

* clock-tree buffer the size of sg13g2_buf_8, driving 30 fF
.subckt treebuf a vdl
xn0 m a 0 0 sg13_lv_nmos w=2.22u l=0.13u ng=3 m=1
xp0 m a vdl vdl sg13_lv_pmos w=3.36u l=0.13u ng=3 m=1
xn1 y m 0 0 sg13_lv_nmos w=5.92u l=0.13u ng=8 m=1
xp1 y m vdl vdl sg13_lv_pmos w=8.96u l=0.13u ng=8 m=1
cy y 0 30f
.ends

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
* the cell has supplies of its own, for its power
vdc vdc 0 {vdd}
vdlc vdlc 0 {vddl}
vsb sbs 0 pwl(0 0 {tsb} 0 {tsb+1n} {vddl} {twk} {vddl} {twk+1n} 0)
rsb sbs sb 1k
xbias vdd vddl 0 sb ib_cp ib_v2i ib_ring ib_div ib_buf ib_c2c1 ib_c2c2 vlo vmid vhi bias
xd1 ib_cp ib_cp 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xd2 ib_v2i ib_v2i 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xd3 ib_div ib_div 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xd4 ib_buf ib_buf 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xd5 ib_c2c1 ib_c2c1 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xring vdd op on ib_ring ringcml f={fin}
x1 vdc vdlc 0 ib_c2c2 op on out cml2cmos

* clkcmos load: 20 fF of wire and two clock-tree buffers
cw out 0 20f
xt1 out vddl treebuf
xt2 out vddl treebuf

.option rshunt=1e12
.control
set num_threads=1
option method=trap

* the duty loop settles within 30 ns of the first edge
tran 5p 40n 0 5p
let lv = v(vddl)[0]
let vo = v(out) - lv/2
let v20 = 0.2*lv
let v80 = 0.8*lv
foreach t0 2n 30n
  * a failed meas keeps its old value: zero each first, so a miss shows
  let hsum = 0
  let ra = 0
  let rb = 0
  meas tran ra when vo=0 rise=1 from=$t0
  foreach k 1 2 3 4 5 6 7 8
    let rk = 0
    let fk = 0
    meas tran rk when vo=0 rise=$k from=$t0
    meas tran fk when vo=0 fall=1 from=$&rk
    let hsum = hsum + fk - rk
  end
  meas tran rb when vo=0 rise=9 from=$t0
  let duty = 100*hsum/(rb - ra)
  let rise = 0
  let fall = 0
  meas tran rise trig v(out) val=$&v20 rise=2 from=$t0 targ v(out) val=$&v80 rise=2 from=$t0
  meas tran fall trig v(out) val=$&v80 fall=2 from=$t0 targ v(out) val=$&v20 fall=2 from=$t0
  let rise_ps = rise*1e12
  let fall_ps = fall*1e12
  echo "from $t0: duty_pct $&duty rise_ps $&rise_ps fall_ps $&fall_ps"
end
meas tran idc avg i(vdc) from=30n to=40n
meas tran idlc avg i(vdlc) from=30n to=40n
let p_mw = -(idc*v(vdc)[0] + idlc*lv)*1e3
echo "power_mw $&p_mw"

* every npn13G2's V_CE
let vce_qe1 = v(vdc) - v(x1.ep)
let vce_qe2 = v(vdc) - v(x1.en2)
let vce_qa1 = v(x1.xn) - v(x1.ta)
let vce_qa2 = v(x1.xp) - v(x1.ta)
let vce_qd = v(vdc) - v(x1.xtop)
meas tran vce_qe1_max max vce_qe1 from=1n
meas tran vce_qe2_max max vce_qe2 from=1n
meas tran vce_qa1_max max vce_qa1 from=1n
meas tran vce_qa2_max max vce_qa2 from=1n
meas tran vce_qd_max max vce_qd from=1n

* standby at 20 ns, wake at 130 ns
alterparam tsb=20n
alterparam twk=130n
reset
tran 8p 330n 0 8p
let lv = v(vddl)[0]
let vo = v(out) - lv/2
let gpa = abs(v(x1.gp) - v(x1.ap))
let gna = abs(v(x1.gn) - v(x1.an))
meas tran gp_min min v(x1.gp) from=1n
meas tran gp_max max v(x1.gp) from=1n
meas tran gn_min min v(x1.gn) from=1n
meas tran gn_max max v(x1.gn) from=1n
meas tran gp_ap_max max gpa from=1n
meas tran gn_an_max max gna from=1n
meas tran fp_max max v(x1.fp) from=1n
let vce_qa1 = v(x1.xn) - v(x1.ta)
let vce_qa2 = v(x1.xp) - v(x1.ta)
meas tran vce_qa1_sb max vce_qa1 from=1n
meas tran vce_qa2_sb max vce_qa2 from=1n
meas tran idlc_sb avg i(vdlc) from=110n to=128n
meas tran idc_sb avg i(vdc) from=110n to=128n
let istb_vddl_ua = -idlc_sb*1e6
let istb_vdd_ua = -idc_sb*1e6
print istb_vddl_ua istb_vdd_ua

* wake: duty over eight periods from 100 ns after sb falls
let hsum = 0
let ra = 0
let rb = 0
meas tran ra when vo=0 rise=1 from=230n
foreach k 1 2 3 4 5 6 7 8
  let rk = 0
  let fk = 0
  meas tran rk when vo=0 rise=$k from=230n
  meas tran fk when vo=0 fall=1 from=$&rk
  let hsum = hsum + fk - rk
end
meas tran rb when vo=0 rise=9 from=230n
let duty = 100*hsum/(rb - ra)
echo "wake + 100 ns: duty_pct $&duty"
.endc
