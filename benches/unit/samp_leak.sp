* sampler in standby, DC: the current that vctrl and C1's node lose (the filter's hold). Controls
* as nonoverlap sets them in standby (pma, pmb, sbh on; sha, shb, pre and the preset selects off);
* out held at vctrl as the pump's buffer holds it. vctrl = c1n at the window's ends.
* Run at ss (105 C) for the budget: 100 pA on 31 pF.
.param vc=2.4
Vdd vdd 0 {vdd}
Vvc vctrl 0 {vc}
Vc1 c1n 0 {vc}
Vout out 0 {vc}
Vlo vlo 0 1.25
Vmid vmid 0 1.65
Vhi vhi 0 2.05
Von on 0 {vdd}
Xs vdd 0 out vctrl c1n vlo vmid vhi on 0 on 0 0 on 0 on 0 on 0 on 0 on 0 on on 0 sampler
.control
set num_threads=1
foreach v 0.9 2.4
  alterparam vc=$v
  reset
  op
  let i_vctrl_pa = -i(Vvc) * 1e12
  let i_c1n_pa = -i(Vc1) * 1e12
  echo "vctrl = c1n = $v"
  print i_vctrl_pa i_c1n_pa
end
.endc
.end
