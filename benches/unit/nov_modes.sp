* nonoverlap with its real load (the sampler): phase timing in ping-pong, the four modes, power.
* ref 100 MHz, 0 to vddl through 50 Ohm with 100 ps edges (rising at 0, 10, 20 ns; falling at 5, 15 ns).
* Mode and preset inputs change 0.2 ns after a falling ref edge, as the logic sets them.
*   0-45 ns  00 preset, ps 01 (vmid)     45-115 ns 10 ping-pong     115-145 ns 01 transparent
*   145-175 ns 11 standby                175-200 ns 00 preset, ps 10 (vhi)
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vref refs 0 pulse(0 {vddl} 0 100p 100p 4.9n 10n)
Rref refs ref 50
Vm1 m1s 0 pwl(0 0 45.2n 0 45.3n {vddl} 115.2n {vddl} 115.3n 0 145.2n 0 145.3n {vddl} 175.2n {vddl} 175.3n 0)
Vm0 m0s 0 pwl(0 0 115.2n 0 115.3n {vddl} 175.2n {vddl} 175.3n 0)
Vp1 p1s 0 pwl(0 0 175.2n 0 175.3n {vddl})
Vp0 p0s 0 pwl(0 {vddl} 175.2n {vddl} 175.3n 0)
Rm1 m1s m1 50
Rm0 m0s m0 50
Rp1 p1s ps1 50
Rp0 p0s ps0 50
Xnov vdd vddl 0 ref m1 m0 ps1 ps0 pma pmab pmb pmbb sha shab shb shbb pre preb plo plob pmid pmidb phi phib cpoff sbh sbhb nonoverlap
* its load: the sampler, analog nodes held by sources; the pump's cpoff and sbh inputs estimated at 20 fF each
Xs vdd 0 out vctrl c1n vlo vmid vhi pma pmab pmb pmbb sha shab shb shbb pre preb plo plob pmid pmidb phi phib sbh sbhb sampler
Vout out 0 1.65
Vvc vctrl 0 1.65
Vc1 c1n 0 1.65
Vlo vlo 0 1.25
Vmid vmid 0 1.65
Vhi vhi 0 2.05
Ccp cpoff 0 20f
Csb sbh 0 20f
.options method=trap
* rshunt: 1 Tohm on every node; without it the operating point fails at ss devices with
* bcs passives and 27 C ('timestep too small' in the transient op)
.options rshunt=1e12
.tran 20p 200n
.control
set num_threads=1
run
let h = vdd/2
* ping-pong swaps at the falling edges 65 and 75 ns (well inside mode 10); which Cs takes the pump
* first depends on the toggle's start, so each edge is found by its crossing, either way
let ova = (v(pma) + v(sha) - abs(v(pma) - v(sha))) / 2
let ovb = (v(pmb) + v(shb) - abs(v(pmb) - v(shb))) / 2
meas tran t_ref65 when v(ref)=0.6 fall=1 from=64n to=66n
meas tran t_ref75 when v(ref)=0.6 fall=1 from=74n to=76n
meas tran t_pma1 when v(pma)=1.65 cross=1 from=64n to=68n
meas tran t_sha1 when v(sha)=1.65 cross=1 from=64n to=68n
meas tran t_pmb1 when v(pmb)=1.65 cross=1 from=64n to=68n
meas tran t_shb1 when v(shb)=1.65 cross=1 from=64n to=68n
meas tran t_pma2 when v(pma)=1.65 cross=1 from=74n to=78n
meas tran t_sha2 when v(sha)=1.65 cross=1 from=74n to=78n
meas tran t_pmb2 when v(pmb)=1.65 cross=1 from=74n to=78n
meas tran t_shb2 when v(shb)=1.65 cross=1 from=74n to=78n
meas tran t_pmab1 when v(pmab)=1.65 cross=1 from=64n to=68n
meas tran t_shab1 when v(shab)=1.65 cross=1 from=64n to=68n
meas tran t_pmbb1 when v(pmbb)=1.65 cross=1 from=64n to=68n
meas tran t_shbb1 when v(shbb)=1.65 cross=1 from=64n to=68n
* overlap: the lower of each Cs's two gates never rises above 0.5 V in ping-pong (break before make)
let win = (time gt 45n) * (time lt 105n)
let ov_a = vecmax(ova * win)
let ov_b = vecmax(ovb * win)
print ov_a ov_b
let gap_a1 = abs(t_sha1 - t_pma1)
let gap_b1 = abs(t_shb1 - t_pmb1)
let gap_a2 = abs(t_sha2 - t_pma2)
let gap_b2 = abs(t_shb2 - t_pmb2)
let lat_first = min(min(t_pma1, t_sha1), min(t_pmb1, t_shb1)) - t_ref65
let lat_last = max(max(t_pma2, t_sha2), max(t_pmb2, t_shb2)) - t_ref75
let skew_pma = t_pmab1 - t_pma1
let skew_sha = t_shab1 - t_sha1
let skew_pmb = t_pmbb1 - t_pmb1
let skew_shb = t_shbb1 - t_shb1
print gap_a1 gap_b1 gap_a2 gap_b2 lat_first lat_last skew_pma skew_sha skew_pmb skew_shb
* no switch edge near the rising ref edges (pump pulses): pma and pmb stay put within 1 ns of the rising edges
meas tran pp_rise70 pp v(pma) from=69n to=71n
meas tran pp_rise80 pp v(pmb) from=79n to=81n
* mode states, sampled late in each mode
foreach tt 35n 108n 118n 138n 168n 198n
  echo "t=$tt"
  meas tran pma_s find v(pma) at=$tt
  meas tran pmb_s find v(pmb) at=$tt
  meas tran sha_s find v(sha) at=$tt
  meas tran shb_s find v(shb) at=$tt
  meas tran pre_s find v(pre) at=$tt
  meas tran plo_s find v(plo) at=$tt
  meas tran pmid_s find v(pmid) at=$tt
  meas tran phi_s find v(phi) at=$tt
  meas tran cpoff_s find v(cpoff) at=$tt
  meas tran sbh_s find v(sbh) at=$tt
end
* power in ping-pong (60-100 ns: four reference cycles)
meas tran i_vdd avg i(Vdd) from=60n to=100n
meas tran i_vddl avg i(Vddl) from=60n to=100n
let p_uw = -(i_vdd * mean(v(vdd)) + i_vddl * mean(v(vddl))) * 1e6
print p_uw
.endc
.end
