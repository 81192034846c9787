* vco_gain: small-signal gain of a ring stage at its balanced DC point, at vctrl = 0.9 V (the
* slowest point: most cross-pair current). Per stage the main pair's gain is
*   A_main = gm_a * R = (I_a/2)/VT * R = (1 - fb) * dV / VT,  dV = I_stage*R/2 (the load drop at balance)
* and the cross pair's g_b = fb * dV / VT. With g_b > 1 the cross pair alone would latch (the stage
* is regenerative); the main pair still overrides it while I_a > I_b (here about 4.5 times).
* gm is taken as Ic/VT: the HBT's emitter and base resistances make it somewhat lower.
* fb = itb/(ita+itb) from the ammeters (the ring mirrors both 1:12). dV read on the balanced node.
.param vc=0.9
vddr vddr 0 {vdd}
vddv vddv 0 {vdd}
vddl vddl 0 {vddl}
vddb vddb 0 {vdd}
iib vddb ib 20u
vref vrefs 0 1.65
rref vrefs vref 1k
vctl vcs 0 {vc}
rctl vcs vctrl 1k
vma itav ita 0
vmb itbv itb 0
xv2i vddv 0 vctrl vref ib itav itbv v2i
xring vddr vddl 0 ita itb 0 0 0 0 0 0 op on ring
clp op 0 30f
cln on 0 30f
* thermal voltage at the corner's temperature
bvt vt 0 v={8.617333e-5*(temper+273.15)}
.control
set num_threads=1
op
let fb = i(vmb)/(i(vma)+i(vmb))
let dv = v(vddr) - v(xring.n1p)
let amain = (1-fb)*dv/v(vt)
let gb = fb*dv/v(vt)
let iratio = (1-fb)/fb
let vcemax = v(xring.n1p) - v(xring.ea1)
echo "gain vc=0.9 fb=$&fb dv=$&dv vt=$&v(vt) a_main=$&amain g_cross=$&gb ia_over_ib=$&iratio vce_bal=$&vcemax"
.endc
.end
