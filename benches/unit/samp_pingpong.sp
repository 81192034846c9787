* sampler + nonoverlap + lpf in ping-pong, with a 48 uA pump stand-in (bench only: a current source
* pulsed after each rising reference edge, standing for cp until the level's bench runs on it).
* Every node starts at vpre; the first cycle is preset (m1 m0 = 00, ps = 01, vmid = vpre); m1 rises
* 0.2 ns after the falling edge at 15 ns, as the logic sets it, and ping-pong runs from there;
* figures are taken over ten cycles, 33 to 133 ns. Runs at vpre = 0.9, 1.65, 2.4 V (the control window) with no
* pump charge: the filter's charge drift per cycle from switch injection; then at 1.65 V with
* 24 fC a cycle (48 uA for 0.5 ns): the vctrl step per cycle.
* Filter charge Q = C1 v(c1n) + C2 v(vctrl) + Cs (v(csa) + v(csb)) with the drawn values
* (30.04 pF, 0.703 pF, 0.603 pF), sampled 3 ns after a rising edge (every switch still); out's own
* 15-40 fF is left out. vc_pp includes the sub-ns feedthrough spikes at each swap.
.param vpre=1.65 qon=0
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vref refs 0 pulse(0 {vddl} 0 100p 100p 4.9n 10n)
Rref refs ref 50
Vm1 m1s 0 pwl(0 0 15.2n 0 15.3n {vddl})
Rm1 m1s m1 50
Rm0 m0 0 50
Rp1 ps1 0 50
Vp0 p0s 0 {vddl}
Rp0 p0s ps0 50
* presets from the bias: unity-gain followers, 1 kOhm out (worst case of the bias)
Vlo vlos 0 1.25
Vmid vmids 0 {vpre}
Vhi vhis 0 2.05
Rlo vlos vlo 1k
Rmid vmids vmid 1k
Rhi vhis vhi 1k
* pump stand-in: 48 uA for 0.45 ns plus 50 ps edges (24 fC) after each rising edge from 20 ns (ping-pong),
* when qon = 1; 1 GOhm to vpre only sets out's start point (7.5 aC a cycle at most)
Ipump 0 out pulse(0 {48u*qon} 20.3n 50p 50p 0.45n 10n)
Rout out vmids 1G
Xnov vdd vddl 0 ref m1 m0 ps1 ps0 pma pmab pmb pmbb sha shab shb shbb pre preb plo plob pmid pmidb phi phib cpoff sbh sbhb nonoverlap
Xs vdd 0 out vctrl c1n vlo vmid vhi pma pmab pmb pmbb sha shab shb shbb pre preb plo plob pmid pmidb phi phib sbh sbhb sampler
Xf vctrl c1n 0 lpf
* the v2i's MOS input on vctrl, about 20 fF; the pump's cpoff and sbh inputs, about 20 fF each
Cv2i vctrl 0 20f
Ccp cpoff 0 20f
Csb sbh 0 20f
.ic v(vctrl)={vpre} v(c1n)={vpre} v(out)={vpre} v(xs.csa)={vpre} v(xs.csb)={vpre}
* 1 TOhm from every node to ground, for the operating point (0.02 fC a cycle on C1 at 2.4 V)
.options method=trap rshunt=1e12 reltol=1e-4 abstol=1e-12 vntol=1e-7
.save v(vctrl) v(c1n) v(xs.csa) v(xs.csb) v(out) @ipump[current]
.tran 50p 133n
.control
set num_threads=1
foreach vp 0.9 1.65 2.4
  alterparam vpre=$vp
  reset
  run
  echo "no pump, vpre = $vp"
  meas tran c1n_a find v(c1n) at=33n
  meas tran vc_a find v(vctrl) at=33n
  meas tran sa_a find v(xs.csa) at=33n
  meas tran sb_a find v(xs.csb) at=33n
  meas tran c1n_b find v(c1n) at=133n
  meas tran vc_b find v(vctrl) at=133n
  meas tran sa_b find v(xs.csa) at=133n
  meas tran sb_b find v(xs.csb) at=133n
  meas tran vc_pp pp v(vctrl) from=113n to=133n
  meas tran vc_113 find v(vctrl) at=113n
  meas tran vc_123 find v(vctrl) at=123n
  let q_drift_fc = (30.04p*(c1n_b - c1n_a) + 0.703p*(vc_b - vc_a) + 0.603p*(sa_b - sa_a + sb_b - sb_a)) / 10 * 1e15
  let vc_drift_uv = (vc_b - vc_a) / 10 * 1e6
  * the step that alternates from cycle to cycle (A then B joining): the 50 MHz part of the ripple
  let alt_mv = (vc_123 - (vc_113 + vc_b) / 2) * 1e3
  print q_drift_fc vc_drift_uv alt_mv
end
alterparam vpre=1.65
alterparam qon=1
reset
run
echo "pump 24 fC a cycle, vpre = 1.65"
meas tran q_pump integ @ipump[current] from=33n to=133n
meas tran c1n_a find v(c1n) at=33n
meas tran vc_a find v(vctrl) at=33n
meas tran sa_a find v(xs.csa) at=33n
meas tran sb_a find v(xs.csb) at=33n
meas tran c1n_b find v(c1n) at=133n
meas tran vc_b find v(vctrl) at=133n
meas tran sa_b find v(xs.csa) at=133n
meas tran sb_b find v(xs.csb) at=133n
meas tran vc_c find v(vctrl) at=83n
meas tran c1n_c find v(c1n) at=83n
let q_cycle_fc = (30.04p*(c1n_b - c1n_a) + 0.703p*(vc_b - vc_a) + 0.603p*(sa_b - sa_a + sb_b - sb_a)) / 10 * 1e15
let q_in_fc = q_pump / 10 * 1e15
let vc_step_mv = (vc_b - vc_c) / 5 * 1e3
* C1's node ramps at the filter's mean step; vctrl adds what is left of the R drop building up
* (14 kOhm x 2.4 uA, time constant about R (C2 + Cs), 20 ns)
let c1n_step_mv = (c1n_b - c1n_c) / 5 * 1e3
let vc_step_expect_mv = q_in_fc * 1e-15 / 31.97p * 1e3
print q_in_fc q_cycle_fc vc_step_mv c1n_step_mv vc_step_expect_mv
.endc
.end
