* tspc_div: margin above 1.35 GHz. M = 4 (shortest loop: q1 to d0) and M = 5 (NOR of two taps)
* clocked at 1.35 to 2.4 GHz from 50 ohm sources with edges of 0.13 of the period (100 ps at
* 1.35 GHz), loaded with 15 fF. hold = 1 for the first 6 clk cycles, then released.
* Prints one row a frequency: row f_GHz m4 m5 (clk cycles between fdiv rising edges, mean of
* four periods after the first); a wrong count shows where the divider stops working.
.param tck=740.74p
vhold hold 0 pwl(0 {vddl} {6*tck} {vddl} {6*tck+0.13*tck} 0)
vsh sh 0 {vddl}
vsl sl 0 0
vd4 v4 0 {vddl}
vd5 v5 0 {vddl}
.subckt tbdiv s0 s1 s2 hold fdiv vdl
vck cks 0 pulse(0 {vddl} {0.27*tck} {0.13*tck} {0.13*tck} {0.37*tck} {tck})
rck cks clk 50
xd vdl 0 clk s0 s1 s2 hold fdiv tspc_div
cl fdiv 0 15f
.ends
x4 sl sl sl hold f4 v4 tbdiv
x5 sh sl sl hold f5 v5 tbdiv
.control
set num_threads=1
option method=trap
foreach f 1.35 1.6 1.8 2.0 2.2 2.4
  let tp = 1e-9/$f
  alterparam tck = $&tp
  reset
  let tstop = 60*tp
  let tstep = tp/50
  tran $&tstep $&tstop 0 $&tstep
  meas tran a4 when v(f4)=0.6 rise=2
  meas tran b4 when v(f4)=0.6 rise=6
  meas tran a5 when v(f5)=0.6 rise=2
  meas tran b5 when v(f5)=0.6 rise=6
  let m4 = (b4 - a4) / 4 / tp
  let m5 = (b5 - a5) / 4 / tp
  echo row $f $&m4 $&m5
  let a4 = 0
  let b4 = 0
  let a5 = 0
  let b5 = 0
end
.endc
.end
