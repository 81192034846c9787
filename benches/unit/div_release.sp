* The divider chain released from its hold: ring-like CML into cml_div4, cml2cmos and tspc_div.
* The hold falls 113 ps after a reference edge (the detector's buffered ref clocks the logic)
* and the first compared fdiv edge is read against the next reference edge, over eight phases
* of the ring at M = 4 (1.6 GHz) and M = 8 (3.2 GHz).
.param fring=1.6g ringdeg=0 sel2=0

* ring-like CML: one HBT stage on the ring's 190 ohm loads with the ring's node
* capacitance, 0.4 mA standing in each load
.subckt ringcml vdd op on tref params: f=3.2g deg=0
vb1 b1s 0 sin({vdd-0.8} 0.1 {f} 0 0 {deg})
vb2 b2s 0 sin({vdd-0.8} -0.1 {f} 0 0 {deg})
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
xring vdd op on tref ringcml f={fring} deg={ringdeg}
xdiv vdd vddl 0 ib1 op on holdc d4p d4n cml_div4
xc2c vdd vddl 0 ib2 d4p d4n dclk cml2cmos

* the chain runs from 0 to 20 ns, is held for half a reference cycle and released at 25.113 ns
vs2 s2 0 {sel2*vddl}
vsl sl 0 0
vhold hs 0 pwl(0 0 20.063n 0 20.163n {vddl} 25.063n {vddl} 25.163n 0)
rhold hs hold 1k
xd vddl 0 dclk sl sl s2 hold fdiv holdc tspc_div
cf fdiv 0 15f

* rshunt 1 Gohm: with 1 Tohm the transient finds no operating point while tspc_div runs free on a
* mid-rail dclk (cml2cmos at its DC point)
.option rshunt=1e9
.control
set num_threads=1
option method=trap
foreach m 4 8
  if $m = 4
    alterparam fring=1.6g
    alterparam sel2=0
  else
    alterparam fring=3.2g
    alterparam sel2=1
  end
  foreach p 0 45 90 135 180 225 270 315
    alterparam ringdeg=$p
    reset
    tran 2p 37n 0 2p
    let lv = v(vddl)[0]
    let vf = v(fdiv) - lv/2
    let vh = v(dclk) - lv/2
    * a failed meas keeps its old value: zero each first, so a miss shows
    let tf1 = 0
    let tf2 = 0
    let tc = 0
    meas tran tf1 when vf=0 rise=1 from=25.1n
    meas tran tf2 when vf=0 rise=2 from=25.1n
    meas tran tc when vh=0 fall=1 from=24n
    let err = (tf2 - 35e-9)*1e12
    echo "release M $m phase $p first_ns $&tf1 compared_ns $&tf2 error_ps $&err dclk_fall_ns $&tc"
  end
end
.endc
