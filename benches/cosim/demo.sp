* euclase logic through d_cosim: ideal ref and fdiv, wrapper outputs into 1 kohm

.param vddl=1.2

* stimulus (ideal: this deck tests the wrapper, not the IP)
vref  ref  0 pulse(0 {vddl} 0 100p 100p 4.9n 10n)
vfdiv fdiv 0 pulse(0 {vddl} 0.3n 100p 100p 4.9n 10n)
vlate late 0 0

* analog to digital, 10 ps instead of the default 1 ns
abridge [ref fdiv late] [dref dfdiv dlate] to_digital
.model to_digital adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=10p fall_delay=10p

alogic [dref dfdiv dlate]
+ [dm1 dm0 dps1 dps0 dpfd_rst ddiv_hold dsb dlock dcal_done dcal_fail dlol
+  ds2 ds1 ds0 dt3 dt2 dt1 dt0 db4 db3 db2 db1 db0] euclase
.model euclase d_cosim simulation="ivlng" sim_args=["euclase_cosim.vvp" "+band=24" "+trim=8"] delay=10p

* digital to analog: 100 ps edges, each output through 1 kohm into a 10 fF gate
adac [dm1 dm0 dpfd_rst ddiv_hold dsb dlock] [m1_o m0_o pfd_rst_o div_hold_o sb_o lock_o] to_analog
.model to_analog dac_bridge out_low=0 out_high={vddl} t_rise=100p t_fall=100p
r1 m1_o       m1       1k
r2 m0_o       m0       1k
r3 pfd_rst_o  pfd_rst  1k
r4 div_hold_o div_hold 1k
r5 sb_o       sb       1k
r6 lock_o     lock     1k
c1 m1       0 10f
c2 m0       0 10f
c3 pfd_rst  0 10f
c4 div_hold 0 10f
c5 sb       0 10f
c6 lock     0 10f

.csparam vddl={vddl}

.control
set num_threads=1
tran 10p 2u
let half = vddl / 2
meas tran t_hold     when v(div_hold)=$&half fall=1
meas tran t_pfd      when v(pfd_rst)=$&half fall=1
meas tran t_lock     when v(lock)=$&half rise=1
meas tran t_pingpong when v(m1)=$&half rise=1
meas tran ref_at_pfd find v(ref) when v(pfd_rst)=$&half fall=1
meas tran m1_end     find v(m1) at=1.99u
meas tran m0_end     find v(m0) at=1.99u
let hold_to_pfd_ns = (t_pfd - t_hold) * 1e9
let lock_us = t_lock * 1e6
let pingpong_after_lock_ns = (t_pingpong - t_lock) * 1e9
let mode_end = 2 * (m1_end gt half) + (m0_end gt half)
echo "hold_to_pfd_ns = $&hold_to_pfd_ns"
echo "ref_at_pfd_release = $&ref_at_pfd"
echo "lock_us = $&lock_us"
echo "pingpong_after_lock_ns = $&pingpong_after_lock_ns"
echo "mode_end = $&mode_end"
.endc

.end
