* swap step 1: the loop of benches/loop_behavioural.sp with the filter on transistors (lpf)
* Every block is ideal here: XSPICE flip-flops for the detector and the phase
* generator, an ideal pump, ideal switches, an ideal filter and an oscillator
* in the phase domain. Kept as the reference that each transistor block is
* swapped into (doc/design_notes.rst, the loop). Not a sign-off bench.
.param icp=48u kvco=425.6e6 f0=3.2e9 v0=1.65 nmod=32
.param r1=14k c1=30p c2=0.7p cs=0.6p ron=1k
.param ephase=1n
* reference: 100 MHz through 50 ohm, 100 ps edges; first rising edge at 50 ps
vref refs 0 pulse(0 {vddl} 0 100p 100p 4.9n 10n)
rref refs ref 50
vl vddl 0 {vddl}
* --- phase-frequency detector (tri-state, 200 ps reset)
aref [ref fdiv] [dref ddiv] adc1
.model adc1 adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
ahi one pull1
.model pull1 d_pullup
aff1 one dref nul rstd dup dupb dff1
aff2 one ddiv nul rstd ddn ddnb dff1
.model dff1 d_dff(clk_delay=10p set_delay=10p reset_delay=10p)
azero nul pull0
.model pull0 d_pulldown
aand [dup ddn] rstd and1
.model and1 d_and(rise_delay=200p fall_delay=10p)
aout [dup ddn] [up dn] dac1
.model dac1 dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
* --- ideal pump into the pump node
bcp 0 out i='icp*(v(up)-v(dn))/1.2'
* --- phase generator: toggle at the falling reference edge, 200 ps break-before-make
ainv dref drefn inv1
.model inv1 d_inverter(rise_delay=10p fall_delay=10p)
atff one drefn nul nul q qn tff1
.model tff1 d_tff(clk_delay=10p set_delay=10p reset_delay=10p)
abq q qd buf1
abqn qn qnd buf1
.model buf1 d_buffer(rise_delay=200p fall_delay=200p)
aa1 [q qd] dpma and0
aa2 [qn qnd] dpmb and0
.model and0 d_and(rise_delay=10p fall_delay=10p)
aph [dpma dpmb] [pma pmb] dac1
* A pumps while B shares, and the other way round
swpa out na pma 0 swp
swpb out nb pmb 0 swp
swsa na vctrl pmb 0 sws
swsb nb vctrl pma 0 sws
.model swp sw(vt=0.6 vh=0.1 ron=100 roff=1e12)
.model sws sw(vt=0.6 vh=0.1 ron={ron} roff=1e12)
csa na 0 {cs}
csb nb 0 {cs}
rout out 0 1e12
* --- filter: the lpf cell (rppd, cap_cmim) in place of the ideal R, C1, C2
xlpf vctrl c1n 0 lpf
* --- oscillator and dividers (phase domain); f = f0 + Kvco (vctrl - v0)
bf fghz 0 v='(f0 + kvco*(v(vctrl)-v0))/1e9'
vrun run 0 pwl(0 0 1p 1)
vkick kick 0 0
xosc fghz fdiv vddl 0 run kick ring_div_phase nmod={nmod} phi0={-(ephase+50p)*1e8}
* run from build/unit/STEP/CORNER (benches/rundeck.py)
.include ../../../../benches/models/ring_div_phase.spice
.ic v(vctrl)=1.65 v(c1n)=1.65 v(na)=1.65 v(nb)=1.65 v(out)=1.65
.control
set num_threads=1
tran 20p 2u
wrdata swap.txt v(ref) v(fdiv) v(vctrl)
.endc
.end
