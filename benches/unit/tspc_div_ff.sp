* tspc_div at its top clock: ring-like CML into cml_div4 and cml2cmos, then M = 4 and M = 8
.param fring=5.52g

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
iib1 vdd ib1 20u
iib2 vdd ib2 20u
xring vdd op on tref ringcml f={fring}
xdiv vdd 0 ib1 op on d4p d4n cml_div4
xc2c vdd vddl 0 ib2 d4p d4n dclk cml2cmos

* hold covers at least four dclk edges from the start, so both registers are flushed
vsh sh 0 {vddl}
vsl sl 0 0
vhold hs 0 pwl(0 {vddl} 4n {vddl} 4.1n 0)
rhold hs hold 1k
xd4 vddl 0 dclk sl sl sl hold f4 tspc_div
xd8 vddl 0 dclk sl sl sh hold f8 tspc_div
cf4 f4 0 15f
cf8 f8 0 15f

.option rshunt=1e12
.control
set num_threads=1
option method=trap
foreach f 5.52e9 5.8e9
  alterparam fring=$f
  reset
  tran 3p 26n 0 3p
  let lv = v(vddl)[0]
  let vck = v(dclk) - lv/2
  let v4 = v(f4) - lv/2
  let v8 = v(f8) - lv/2
  * a failed meas keeps its old value: zero each first, so a miss shows
  let ca = 0
  let cb = 0
  meas tran ca when vck=0 rise=10
  meas tran cb when vck=0 rise=30
  let tck = (cb - ca)/20
  let fck = 1e-9/tck
  foreach m 4 8
    let a = 0
    let b = 0
    let c = 0
    meas tran a when v$m=0 rise=1 from=6n
    meas tran b when v$m=0 rise=2 from=6n
    meas tran c when v$m=0 rise=3 from=6n
    let n1 = (b - a)/tck
    let n2 = (c - b)/tck
    echo "dclk_ghz $&fck M $m cycles $&n1 $&n2"
  end
end
.endc
