* tspc_div: each M = 4..8 at 1.35 GHz input, hold then release.
* Five dividers, one a code s2 s1 s0 = 0..4, each clocked from its own 50 ohm source with
* 100 ps edges (cml2cmos's output) and loaded with 15 fF (pfd and logic inputs).
* hold = 1 from the start flushes the register (>= 4 clk edges); it falls at 4.40 to 4.50 ns,
* so the first clk edge that sees hold = 0 is the one at 4.694 ns (mid-swing).
* Prints, for each M: mK = clk cycles between fdiv rising edges (mean of four periods),
* latK = clk cycles from that first edge to the first fdiv rise (mid-swing to mid-swing),
* heldK = highest fdiv during hold after the flush (should be ~0), and the supply power;
* hq0..hq3 = highest q0..q3 of the M = 8 divider during hold after the flush (all 0).
.param tck=740.74p
.param t0=0.2n
.param trel=4.4n
.param tedge={t0+50p+6*tck}
vhold hold 0 pwl(0 {vddl} {trel} {vddl} {trel+100p} 0)
vsh sh 0 {vddl}
vsl sl 0 0
.subckt tbdiv s0 s1 s2 hold fdiv vdl
* one divider with its own clock source and load
vck cks 0 pulse(0 {vddl} {t0} 100p 100p {tck/2-100p} {tck})
rck cks clk 50
xd vdl 0 clk s0 s1 s2 hold fdiv tspc_div
cl fdiv 0 15f
.ends
vd4 v4 0 {vddl}
vd5 v5 0 {vddl}
vd6 v6 0 {vddl}
vd7 v7 0 {vddl}
vd8 v8 0 {vddl}
x4 sl sl sl hold f4 v4 tbdiv
x5 sh sl sl hold f5 v5 tbdiv
x6 sl sh sl hold f6 v6 tbdiv
x7 sh sh sl hold f7 v7 tbdiv
x8 sl sl sh hold f8 v8 tbdiv
.control
set num_threads=1
option method=trap
tran 15p 35n 0 15p
let tck = 740.74p
let ted = 0.25n + 6*tck
foreach k 4 5 6 7 8
  meas tran ta when v(f$k)=0.6 rise=1 from=4.45n
  meas tran tb when v(f$k)=0.6 rise=5 from=4.45n
  let m$k = (tb - ta) / 4 / tck
  let lat$k = (ta - ted) / tck
  meas tran held$k max v(f$k) from=2.5n to=4.6n
  meas tran iav$k avg i(vd$k) from=8n to=35n
  meas tran vs$k avg v(v$k) from=8n to=35n
  let p$k = -iav$k * vs$k
  print m$k lat$k held$k p$k
end
* the held state: all four flip-flops at 0 after the flush (M = 8 uses all four)
meas tran hq0 max v(x8.xd.q0) from=3n to=4.4n
meas tran hq1 max v(x8.xd.q1) from=3n to=4.4n
meas tran hq2 max v(x8.xd.q2) from=3n to=4.4n
meas tran hq3 max v(x8.xd.q3) from=3n to=4.4n
.endc
.end
