* Standby entry of the divider chain: sb and hold rise together on a falling reference edge
* while the bias cuts ib_div and ib_c2c1. The clock stays on (a ring-like CML stage at
* 3.2 GHz with its own ideal bias), the harder case for the held register. Prints, after hold's
* mid-swing, the time at which each of tspc_div's q0 (held 1), q1, q2, q3 and clock spine ck
* (held 0) last crosses into 10 % of its held level (negative: it was there before), the
* worst level of each from the latest of those times plus 0.1 ns to the end, when cml_div4's
* rst is up, and the time of the last dclk edge.
.param fring=3.2g

* ring-like CML: one HBT stage on the ring's 190 ohm loads with the ring's node
* capacitance, 0.4 mA standing in each load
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

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
iref vdd tref 20u
xring vdd op on tref ringcml f={fring}

* sb and hold from the logic: 1 kOhm, 100 ps edges, mid-swing at 25.05 ns
vsb sbs 0 pwl(0 0 25n 0 25.1n {vddl})
rsb sbs sb 1k
* tspc_div held at the operating point as after the logic's reset, running from 2 ns.
* cml_div4's hold comes from its own source, the same edge less tspc_div's two inverters, so
* that it runs free at the operating point, which the deck then finds at tt and ff.
vhold hs 0 pwl(0 {vddl} 2n {vddl} 2.1n 0 25n 0 25.1n {vddl})
rhold hs hold 1k
vholdc hcs 0 pwl(0 0 25n 0 25.1n {vddl})
rholdc hcs holdc4 1k

* the bias and its other outputs into their blocks' diodes
xbias vdd vddl 0 sb ib_cp ib_v2i ib_ring ib_div ib_buf ib_c2c1 ib_c2c2 vlo vmid vhi bias
xd_cp ib_cp ib_cp 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xd_v2i ib_v2i ib_v2i 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xd_ring ib_ring ib_ring 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xd_buf ib_buf ib_buf 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xd_c2 ib_c2c2 ib_c2c2 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1

* the chain at M = 8
vs2 s2 0 {vddl}
vsl sl 0 0
xdiv vdd vddl 0 ib_div op on holdc4 d4p d4n cml_div4
choldc holdc 0 10f
xc2c vdd vddl 0 ib_c2c1 d4p d4n dclk cml2cmos
xd vddl 0 dclk sl sl s2 hold fdiv holdc tspc_div
cf fdiv 0 15f

.option rshunt=1e12
.control
set num_threads=1
option method=trap
tran 2p 35n 0 2p
let lv = v(vddl)[0]
let th = 25.05n
let hi = 0.9*lv
let lo = 0.1*lv
* a failed meas keeps its old value: preset each to a failing value first
let at_q0 = 35n
meas tran at_q0 when v(xd.q0)=$&hi rise=last
foreach n q1 q2 q3 ck
  let at_$n = 35n
  meas tran at_$n when v(xd.$n)=$&lo fall=last
end
let settled = at_q0
foreach n q1 q2 q3 ck
  if at_$n > settled
    let settled = at_$n
  end
end
if settled < th
  let settled = th
end
let t1 = settled + 0.1n
let q0_min = 0
meas tran q0_min min v(xd.q0) from=$&t1 to=35n
foreach n q1 q2 q3 ck
  let max_$n = lv
  meas tran max_$n max v(xd.$n) from=$&t1 to=35n
end
let t_rst = 0
meas tran t_rst when v(xdiv.rst)=2.0 rise=1 from=25n
let t_dclk = 0
meas tran t_dclk when v(dclk)=$&lv/2 cross=last
let settled_ns = (settled - th)*1e9
let rst_ns = (t_rst - th)*1e9
let dclk_ns = (t_dclk - th)*1e9
foreach n q0 q1 q2 q3 ck
  let rel_$n = (at_$n - th)*1e9
end
echo "standby_entry crossings_ns q0 $&rel_q0 q1 $&rel_q1 q2 $&rel_q2 q3 $&rel_q3 ck $&rel_ck settled_ns $&settled_ns"
echo "standby_entry after q0_min $&q0_min q1_max $&max_q1 q2_max $&max_q2 q3_max $&max_q3 ck_max $&max_ck rst_ns $&rst_ns last_dclk_ns $&dclk_ns"
.endc
