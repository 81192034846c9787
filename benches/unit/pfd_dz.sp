* pfd: net charge UP minus DN against phase error, -2 to +2 ns, fine near zero (dead zone),
* with the late flag of each point.
* refin and fdiv at 100 MHz from 50 ohm sources with 100 ps edges; fdiv lags refin by dt ns
* (dt < 0: fdiv leads). Loads: ref 20 fF, up and dn 10 fF, late 5 fF.
* rst = 1 until 1 ns, so the first pair of edges (near 4 ns) sets the detector's state; for the
* second cycle (edges near 14 ns) it prints one row a point:
*   row  dt_ns  w_up_ns  w_dn_ns  dw_ns  q_fC  up_peak  dn_peak  late
* w = integral of v(up) (or v(dn)) / vddl: the pulse's width as a pump switch sees it;
* dw = w_up - w_dn; q = dw x 48 uA, the charge the nominal pump would deliver (fC);
* peaks = highest up and dn in the cycle (both near vddl: full pulses, no dead zone);
* late = the flag after the falling ref edge at 19 ns (1 when |dt| is over about 1 ns).
.param dt=0
vrst rst 0 pwl(0 {vddl} 1n {vddl} 1.1n 0)
vdc vc 0 {vddl}
vr rs 0 pulse(0 {vddl} 3.95n 100p 100p 4.9n 10n)
rr rs refi 50
vf fs 0 pulse(0 {vddl} {3.95n+dt*1n} 100p 100p 4.9n 10n)
rf fs fdi 50
xp vc 0 refi fdi rst ref up dn late pfd
cref ref 0 20f
cup up 0 10f
cdn dn 0 10f
clate late 0 5f
.control
set num_threads=1
option method=trap
foreach d -2 -1.5 -1.2 -1.1 -1.0 -0.9 -0.8 -0.5 -0.2 -0.1 -0.05 -0.02 -0.01 0 0.01 0.02 0.05 0.1 0.2 0.5 0.8 0.9 1.0 1.1 1.2 1.5 2
  alterparam dt = $d
  reset
  tran 5p 20n 0 5p
  meas tran iu integ v(up) from=11.5n to=17.2n
  meas tran id integ v(dn) from=11.5n to=17.2n
  meas tran pu max v(up) from=11.5n to=17.2n
  meas tran pd max v(dn) from=11.5n to=17.2n
  meas tran lt find v(late) at=19.5n
  meas tran vs avg v(vc) from=11.5n to=17.2n
  let wu = iu / vs * 1e9
  let wd = id / vs * 1e9
  let dw = wu - wd
  let q = dw * 48e-6 * 1e-9 * 1e15
  echo row $d $&wu $&wd $&dw $&q $&pu $&pd $&lt
end
.endc
.end
