cp
==

Design notes of cells/cp.sch: what failed on the way, why, and the fix.
Decks are under benches/unit/ (cp_dc, cp_tran, cp_sbh) and run with
``python3 benches/rundeck.py DECK --corner C``. The offset and linearity runs are
``python3 benches/pumpmeas.py --corner C`` (bench pump).

A net named gnd is ngspice's ground
-----------------------------------
cp_dc, tt, first run: 2.39 mW from vdd with both currents in the dummy, and the DN
sink dead (its drain at 0 V). Cause: the dummy-side DN switch gate was named ``gnd``,
which ngspice ties to node 0; its driving inverter shorted vdd to ground and the switch
never turned on. Fix: the four switch gates are ``gup_o gup_d gdn_o gdn_d``.

Trim steps alternated between 12 % and 6 %
-------------------------------------------
cp_dc, tt: the t0 step gave x1.122 (aim 1.0968), t1 x1.187 (1.2030), t2 x1.420 (1.4472),
t3 x2.013 (2.0944); every code was still an exact product of the four. Cause: the
fraction devices are much narrower than their main devices (0.45 um against 4.6 um),
and a narrow sg13_hv device carries more (or less) than its width says; the diode-side
fractions sit behind a series switch. Fix: each fraction resized by its measured
efficiency (MNAB 0.363u, MN0B 1.84u, MPOB 5.72u, MPBB 11.29u). Steps now 8.9-10.4 %,
monotonic, 23.8 to 97.7 uA.

Cross-coupled level shifter swallowed a 250 ps pulse
----------------------------------------------------
cp_tran, tt: a 250 ps UP pulse moved the shifter's falling node only from 3.3 V to
1.67 V; no charge reached out. Cause: sg13_hv NMOS at a gate of 1.2 V gives about 150 uA
against the cross-coupled pull-up, and the node needs most of the pulse to flip. Fix:
a mirror shifter for up and dn: the 1.2 V input pulls a small PMOS diode, whose 3x
mirror drives the 3.3 V node; an NMOS on the complement pulls it down. No fight on
either edge.

Mirror shifter: the first edge came late
----------------------------------------
cp_tran, tt: the diode node idled at 2.84 V and needed about 150 ps to reach the
mirror's threshold. A weak PMOS reset on the diode (gate on the output) made it worse
(idle at 3.3 V). Fix: a keep-alive (MSK, 5 uA from the ib diode) keeps the diode near its threshold; the output idles low against three times
that through MSB. Costs about 0.13 mW for both shifters.

Small switches: a 1 ns pulse gave 40 fC of 46
---------------------------------------------
cp_tran, tt, switches 3u/0.4u (P) and 1.5u/0.45u (N): the switch's Vsg is only about
out (0.25 V drop at 46 uA), so it conducts only in the last part of the gate edge.
Widening them to 8u and 4u gave the charge back but made it depend on out: a lone
1 ns DN pulse gave 49.9 fC at out = 0.9 V and 43.5 fC at 2.4 V (channel charge of a
3.3 V switch, about 14 fC in the 4u NMOS at 0.9 V). Fix: 3u P and 2.7u N, equal gate
area, so the two channel charges cancel at out = 1.65 V; gate drivers widened instead
(nand 3u/4u, last inverters 1.5u/4u).

DN on-time 55 ps longer than UP
-------------------------------
cp_tran, tt: simultaneous 250 ps pulses at out = 1.65 V gave -3.0 fC a cycle (UP 10.1 fC,
DN 12.7 fC alone). Cause: the DN chain has one more inverter (the NMOS switches need the
other polarity). Fix: that inverter (d3) pulls up slowly and down fast (2u P, 3u N):
+0.13 fC a cycle at 1.65 V (-0.07 fC after the faster shifter below).

Slow corner swallowed 250 ps pulses
-----------------------------------
cp_tran, ss (1.14 V input, 105 C): with the shifter's input NMOS at 4u and a 5 uA
keep-alive, 250 ps pulses gave no charge on either side (a 1 ns pulse gave its full
46 fC), and at tt a 150 ps pulse gave none. Cause: at 1.14 V of gate drive and 105 C
the input NMOS barely moves the diode node within the pulse. Fix: input NMOS 10u
(ng=2), keep-alive 10 uA. Now 250 ps passes at ss and 150 ps at tt; the pulses come
out stretched (250 ps gives 17 fC at tt, 22 fC at ss, alike for UP and DN). Cost:
the up/dn inputs load the detector with about 25 fF each, and power rose to
0.75 mW idle, 1.0 mW in lock at tt (budget 0.8 mW). The keep-alive then went back
to 5 uA: 150 ps still passes at tt (8.3 fC), 250 ps at ss, and the lock power is
0.85 mW at tt.

UP source short of headroom at the slow corner
----------------------------------------------
cp_dc, ss (3.135 V): at code 15 the UP current fell 18 % at out = 2.7 V (0.435 V left
for source, cascode and switch). Fix tried: MPS, MPSC 48u to 64u (MPU, MPUC, MPT in
step): 14 %. Still open at ss, code 15; within 5 % at tt.

Standby bench too long
----------------------
cp_sbh with 20 ps steps over 1 us, five vctrl values: 5.5 minutes. Fix: 100 ps steps
over 300 ns (17 s); the hold has settled by 120 ns except at 2.4 V.

Lock charge followed out
------------------------
pumpmeas offsets, code 7, equal 250 ps UP and DN pulses: -2.16, -1.13, -0.15, +1.78 and
+3.70 fC at out = 0.9, 1.25, 1.65, 2.05 and 2.4 V (tt), a static offset of -48 to +81 ps at
45.6 uA. Cause: each switch pair was driven by a nand and an inverter after it, so the out
switch turned on before its dummy twin turned off and turned off before the twin turned
on. An on-time that starts on a falling gate edge and ends on a rising one is lengthened
at both ends when the switching level (out less the PMOS threshold, or out plus the NMOS threshold)
moves one way, and shortened at both ends when it moves the other, by about 30 ps per volt
for each switch type. Fix: each pair is driven by two cross-coupled nands of equal size and
load (gup_o = !(upe gup_d), gup_d = !(upn gup_o)), so a switch turns on only after its twin
is off. In the short gap the cascode current charges cu (or cd) and goes on to whichever
switch turns on next, so the out charge runs from the rising edge of the twin's gate to the
rising edge of the out gate. Both are edges of equal nands through the same level, so a
shift of the level moves both ends alike. DN uses the same nands and two equal inverters
(hdn_o, hdn_d to gdn_o, gdn_d), which keeps its on-time equal to UP's. The old d3
(slow rise, fast fall) is a plain inverter again.

==================== ========= ========= ========= ================
worst abs(Q0/Icp)    tt        ss        ff        run
==================== ========= ========= ========= ================
before               81.1 ps   115.2 ps  69.9 ps   pumpmeas offsets
after                7.5 ps    13.1 ps   11.6 ps   pumpmeas offsets
==================== ========= ========= ========= ================

The before runs at ss and ff put the three inner points at 1.25, 1.65 and 2.05 V instead of
the bias's presets. After the fix (schematic, code 7, presets from the bias at each corner):

===================== ======== ======== ======== ======== ========
out (V)                0.9      vlo      vmid     vhi      2.4
===================== ======== ======== ======== ======== ========
Q0/Icp at tt (ps)      +1.3     -6.3     -7.5     -0.4     +4.9
Q0/Icp at ss (ps)      +8.9     +2.7     +3.5     +13.1    +9.2
Q0/Icp at ff (ps)      -3.8     -10.2    -11.6    -9.5     -3.3
===================== ======== ======== ======== ======== ========

The residue is mostly an UP/DN difference whose sign changes between ss and ff, so no
single size trims it out.

cp_tran (code 7, 250 ps pulses through 50 Ohm, third lock cycle) agrees:

============ ================== ==================
corner       before (fC)        after (fC)
============ ================== ==================
tt           -2.11 -0.07 +3.82  +0.09 -0.24 +0.34
ss           -1.39 +0.95 +5.45  +0.53 +0.34 +0.86
ff           -3.15 -0.78 +2.49  -0.13 -0.55 -0.09
============ ================== ==================

(out at 0.9, 1.65 and 2.4 V.) The latch gates cost power: cp_tran's lock power is now
1.03 mW at tt, 0.91 mW at ss and 1.19 mW at ff (0.85 mW at tt before), which widens the
overrun of the 0.8 mW budget. A 150 ps pulse now gives 12.6 fC at tt and 12.1 fC at ff,
and still none at ss.

The detector driving the pump (pumpmeas linearity: the real pfd into the real pump at code 7,
out at vmid, fdiv 5, 10, 20 and 50 ps early and late; net charge of the second cycle) gives:

============================================ ========= ========= ========= ==========
figure                                       tt        ss        ff        pump
============================================ ========= ========= ========= ==========
worst deviation from the line, of 50 ps      1.9 %     0.9 %     not run   before
points of the wrong sign (dead zone)         0         0         not run   before
zero-error charge over the slope             -0.5 ps   +25.3 ps  not run   before
worst deviation from the line, of 50 ps      4.0 %     0.9 %     4.9 %     after
points of the wrong sign (dead zone)         0         0         0         after
zero-error charge over the slope             -4.6 ps   +12.1 ps  -13.1 ps  after
slope (charge per second of error)           49.3 uA   55.7 uA   48.6 uA   after
============================================ ========= ========= ========= ==========

The before runs held out at 1.65 V. The zero-error charge adds the detector's own offset (its UP is wider at zero error) to the
pump's. The slope is 5 to 15 % above the DC Icp (45.6, 48.3 and 46.4 uA at vmid), which the
loop's equations do not yet include.

Filter loss in samp_level is not the pump's
--------------------------------------------
samp_level (tt, cp_sampler idle at code 7, up = dn = 0) still reads a loss of 46.6 uA
(c1n 1.5816 V at 59 ns), about the whole pump current as first found. Over 20 to 59 ns the
pump's out gates sit at gup_o = 3.3 V and gdn_o = 0 V and its dummy gates at gup_d = 0 V and
gdn_d = 3.3 V, with cpoff and sbh low, so both currents run to the dummy and out sees only
the off switches' leakage. out averages 1.604 V against dum at 1.614 V. The loss has to be
looked for in the sampler and its phases.

Pump bench too slow for sign-off
--------------------------------
pumpmeas with a 5 ps maximum step everywhere cost 142 to 228 CPU-s a corner for the offsets,
280 to 1085 s for the linearity and about 200 s for a late-flag threshold scan, most of it
spent stepping 5 ps at a time through quiet time. Raising the step to 25 ps moved the tt
offset from 7.5 to 16.9 ps. Tighter tolerances did not replace the small step: at 25 ps with
reltol=1e-4 the worst tt offset read 10.8 ps, and with trtol=1 it read 8.3 ps.

Fix: each deck reads only the first cycle after its operating point. A decaying 40 GHz sine
on a lone capacitor keeps the step at a few ps from 0.2 ns before the edges to about 1 ns
after them, and the step may grow to 100 ps over the rest of the cycle. The offset deck takes
UP's and DN's currents with ``alter`` instead of a reset and re-parse. The linearity points are
fdiv 0, 5, 20 and 50 ps early and late. The late flag's threshold is no longer scanned here.
The blocks bench's late-flag run has four more cases instead (fdiv 0.7 ns late and early must
leave the flag clear, 1.3 ns late and early must set it).

The old linearity deck shared one refin source (through 50 Ohm) among all its detectors while
each had its own fdiv source, so refin's edge carried every copy's input load and came late
against fdiv. Its zero-error figure depended on the number of copies (-3.4 ps with nine,
-4.0 ps with seven, tt). Every detector now has its own refin source.

Step convergence of the shared-refin decks (schematic, code 7, seven linearity points read
from the nine-point runs):

======================== ============ ============ ============ ============ ===========
run                      offset tt    dev. tt      zero tt      dev. ss      zero ss
======================== ============ ============ ============ ============ ===========
5 ps, second cycle       7.6 ps       2.3 %        -4.6 ps      not run      not run
2.5 ps, second cycle     7.4 ps       not run      not run      not run      not run
5 ps, first cycle        8.0 ps       1.9 %        -3.1 ps      not run      not run
guide 20 GHz             7.8 ps       1.7 %        -3.3 ps      4.8 %        +10.8 ps
guide 40 GHz             7.7 ps       1.7 %        -3.4 ps      6.0 %        +11.4 ps
guide 80 GHz             not run      not run      not run      4.9 %        +11.5 ps
======================== ============ ============ ============ ============ ===========

Between 40 and 80 GHz the ss charges agree within 0.035 fC. The deviation is the least settled
figure, because at ss the +20 ps point stands 0.14 to 0.17 fC above the line and 0.03 fC moves
the deviation by about a point. The check was not repeated after refin was split.

Every copy in a deck shares the time steps, so a deck of one copy needs a finer guide. A deck
a point was tried and dropped. A lone detector and pump at zero error read:

==================================== ============ ============
time step                            tt           ff
==================================== ============ ============
guide 40 GHz, 100 ps elsewhere       -0.306 fC    not run
guide 80 GHz, 100 ps elsewhere       -0.090 fC    -0.22 fC
guide 160 GHz, 100 ps elsewhere      -0.085 fC    -0.419 fC
2 ps everywhere                      -0.083 fC    -0.478 fC
==================================== ============ ============

At 80 GHz the lone-point decks gave a point of the wrong sign at ss and at ff.

Only the first cycle is read, because a 100 ps step is not usable over a second one. A guided
deck read a second cycle with a 21 % deviation and a point of the wrong sign (tt), so some
internal state ends the quiet time wrong. The first cycle starts from the operating point
rather than from an earlier lock pulse. With 5 ps steps everywhere (tt, nine copies) the
first and second cycles differed by 0.4 ps in the worst offset, 0.4 points in the deviation
and 1.5 ps in the zero-error offset.

The old linearity figure at tt (4.2 %) was partly a window artifact. Its read began at 6.0 ns,
inside the falling edges of refin and fdiv (5.95 ns plus the error), so the share of each
fall's charge that was read depended on the error. The same 5 ps run with both falls inside
the window gave 2.3 %.

Figures and cost of bench pump (``python3 benches/pumpmeas.py --corner C``, schematic, code 7,
one deck at a time, CPU of the bench and every simulation it ran):

==================== ========== ========== ========== ========== ========== ==========
figure               tt before  tt after   ss before  ss after   ff before  ff after
==================== ========== ========== ========== ========== ========== ==========
pump_offset_ps       7.5        7.68       13.1       13.04      11.6       11.75
pump_deviation_pct   4.0        1.51       0.9        22.7       4.9        37.9
pump_wrong_sign      0          0          0          2          0          1
pump_zero_ps         -4.6       -1.86      +12.1      +13.3      -13.1      -21.9
CPU-s                647        137        601        134        1510       324
==================== ========== ========== ========== ========== ========== ==========

The before column is the old deck (5 ps everywhere, nine shared-refin copies, second cycle,
and the late scan in its CPU). Only the tt figures after the change are known to be converged.
At tt the seven-copy deck's zero-error point (-0.09 fC) agrees with a lone copy run at 2 ps
everywhere (-0.083 fC). At ff the same point reads -0.88 fC against -0.478 fC for the lone copy
at 2 ps, so the ff linearity figures (and the wrong-sign point) come from too coarse a step.
The ss linearity with refin split was not checked for convergence. Its two wrong-sign points
may be a real dead zone near zero error (a lone copy at 80 GHz also gave one) or the step.
The target of 100 CPU-s a corner is not met.

The late-flag run of the blocks bench with nine cases (5 ps step over 52 ns) set the flag at
4 and 1.3 ns either way and left it clear at 0.7 and 0.5 ns either way and aligned at tt, ss
and ff. It costs 281, 273 and 306 CPU-s a corner.

Linearity at ss and ff was a misread charge
-------------------------------------------
Bench pump at ss and ff gave deviations of 22.7 % and 37.9 %, points of the wrong sign
(two at ss, one at ff) and a zero-error offset of -21.9 ps at ff, while tt gave 1.5 %.
Cause: the reading, not the pump. ``meas integ`` on i(vq) applies the trapezoid rule to
every saved step, while ngspice takes first-order steps after every source corner, and
seven copies' edges put many of them inside the pulses (the likely mechanism, not traced
step by step). At ff, with the same steps (guide 40 GHz, 100 ps elsewhere), ``meas integ``
read the zero-error point as -0.88 fC and the +50 ps point as +0.99 fC. A meter on the same copies read -0.53 and +1.89 fC, and ``meas
integ`` with 2 ps steps everywhere read -0.54 and +1.90 fC (849 CPU-s for the deck).
Tighter tolerances alone (reltol=1e-4, chgtol=1e-17, no guide) read 3.5 % and -12.1 ps at
ff for 424 CPU-s.

Fix: a current-controlled source copies each load current onto an ideal 1 pF capacitor,
which the simulator integrates with the same steps and order as the load, and the net
charge is its voltage change over the window times 1 pF. With the meter, the ss linearity
still moved with the step. The 100 ps steps after the pulses were the cause: a guide of 80
GHz left it at 3.9 % and +10.9 ps. reltol=1e-4 (1.02 %, +14.9 ps) matched the finer runs,
and a 25 ps step after the pulses (1.9 %, +15.6 ps) came within a tenth of the limits at
about half the CPU of reltol=1e-4 at ff (256 against 495 CPU-s for the deck). Which settling
process needs the smaller step was not found. The linearity deck now steps at most 25 ps after the guide
fades; the offset deck keeps 100 ps. ``--finer`` halves every step (guide at twice the
frequency, half the quiet step) and takes a tenth of reltol.

Bench pump (schematic, code 7, ``python3 benches/pumpmeas.py --corner C``, fine with
``--finer``; CPU of the bench and every simulation it ran, on a loaded machine):

==================== ======= ======= ======= ======= ======= ======= ======= =======
figure               tt old  tt new  ss old  ss new  ss fine ff old  ff new  ff fine
==================== ======= ======= ======= ======= ======= ======= ======= =======
pump_offset_ps       7.68    7.68    13.04   13.03   13.05   11.75   11.74   11.74
pump_deviation_pct   1.51    1.52    22.7    1.90    1.02    37.9    2.46    2.42
pump_wrong_sign      0       0       2       0       0       1       0       0
pump_zero_ps         -1.86   -1.72   +13.3   +15.63  +14.93  -21.9   -11.24  -11.25
CPU-s                137     152     134     156     below   324     368     below
==================== ======= ======= ======= ======= ======= ======= ======= =======

Old is ``meas integ`` with 100 ps quiet steps in both decks. Halving the step and taking a
tenth of reltol moved the deviation by 0.88 points at ss and 0.04 at ff (limit 10 %), the
zero-error offset by 0.70 and 0.01 ps (limit 20 ps) and the offset by 0.02 and 0.00 ps
(limit 20 ps). The finer linearity deck cost 282 CPU-s at ss and 682 at ff. The finer offset
figures come from an earlier ``--finer`` run, made while the linearity deck still stepped
100 ps, whose two decks cost 406 and 1059 CPU-s together. tt new and ss new ran their decks
one after the other. Other linearity runs with the meter:

=============================== ================== ==================
stepping of the linearity deck  ss                 ff
=============================== ================== ==================
40 GHz, 100 ps, reltol 1e-3     5.76 %, +13.49 ps  2.47 %, -11.23 ps
80 GHz, 100 ps, reltol 1e-3     3.89 %, +10.85 ps  not run
40 GHz, 100 ps, reltol 1e-4     1.02 %, +14.92 ps  2.37 %, -11.24 ps
80 GHz, 50 ps, reltol 1e-4      1.02 %, +14.93 ps  2.42 %, -11.25 ps
=============================== ================== ==================

No point has the wrong sign in any of them. At ss the points at 5 ps early and late lie 0.30
and 0.28 fC either side of the zero-error charge (slope 56.8 uA), so there is no dead zone at
5 ps. The wrong-sign point of the earlier lone copy at ss was read by ``meas integ`` as well.
No cell was changed. The zero-error offset at ss (+15.6 ps) leaves 4.4 ps to its limit. The
bench at ff costs 368 CPU-s, above the 300 CPU-s a corner it was meant to stay under.

Charge above the band at two crossings
--------------------------------------
cp_tran at the crossings (``make crossings``), with ib set to the current that bias_dc gives
at the same crossing: a 1 ns UP or DN pulse at code 7 gives 65.0 to 71.4 fC at ss_bcs (ib
24.7 uA) and 69.3 to 77.2 fC at fast_hot (29.0 uA), above the 36-60 fC band of the run. The
net charge of equal 250 ps pulses stays within 0.7 fC. Cause: the pump's current follows
ib, which the bias lets rise by up to 45 % at these crossings (bias notes). Not fixed. Scaled
by the trim steps of cp_dc at tt, code 0 would give about 38 uA at fast_hot, where 24 uA was
planned for the lowest code.

Pulse path with equal edges: not found
--------------------------------------
The mirror shifter gives UP and DN a fast leading edge and a slow trailing one, so every pulse
comes out stretched, and by an amount that depends on the pulse's width and on the wire the
shifter drives. ``benches/unit/cp_edges.sp`` (lone pulses of 150 to 1000 ps, code 7, out at
1.65 V, schematic) measures each edge from the input at vddl/2 to the switch gate that it moves
at vdd/2. The pump in this tree:

========== ============== ============== ============== ==============
corner     start, UP      end, UP        start, DN      end, DN
========== ============== ============== ============== ==============
tt         297-303 ps     515-610 ps     352-358 ps     566-665 ps
ss         418-420 ps     886-962 ps     493-495 ps     961-1037 ps
========== ============== ============== ============== ==============

The end's spread over the widths (150 to 1000 ps) is the stretch's dependence on width. A 150 ps
pulse gives 12.7 fC at tt and none at ss; 250 ps gives 21.5 fC at tt and 27.5 fC at ss. At ss the
deck stops at the 150 ps pulse's measure, since that pulse moves no switch; the ss row is from the
same deck with the measures of that pulse left out.

Every edge of the pulse path was then made a pull-down of its own node by an NMOS driven from the
1.2 V input, and the two switch-drive nands were used as a set-reset latch: the set node (upn)
falls on UP's rising edge and the reset node (upe) on its falling edge, through identical
circuits, each disabled by the latch once its edge has passed and pulled back up by a PMOS that
the latch turns on. Both edges then run through the same devices, and the same deck gave start
and end delays within 10 to 75 ps of each other at every width that passed (the 1.2 V inverter
that makes the complement sits in one path only). No version passed
the detector's shortest pulse at ss (330 ps, pfd notes), and most lost 250 ps at tt:

=================================================== ============ ============ ===========================
pull-down of upn and upe (set and reset)            start tt     start ss     shortest pulse passed
=================================================== ============ ============ ===========================
sg13_lv 4u under a sg13_hv cascode 10u (gate vddl)  494 ps       755 ps       500 ps tt, 1 ns ss
the same, cascode 20u                               not run      661 ps       1 ns ss
sg13_hv 20u at the 1.2 V input, enable below it     384-415 ps   570-612 ps   500 ps tt, 1 ns ss
mirror shifter on each node, enabled by the latch   356 ps       502 ps       500 ps tt and ss
sg13_hv 40u, input gated in the 1.2 V domain        280 ps       572 ps       250 ps tt, 500 ps ss
=================================================== ============ ============ ===========================

Cause: a sg13_hv NMOS with 1.2 V on its gate carries about 30 uA per um at ss (12 to 16 uA per
um behind an enable or cascode), against 35 to 55 fF on each 3.3 V node (a latch nand's input, the
restore PMOS, the pull-down's own drain and about 10 fF of wire): the node falls at 4 to 7 V/ns
at ss. A cascode at vddl over a thin-oxide input fares worse, since its source sits at 0.2 V and
its body effect takes the rest of the 1.14 V. Widening the pull-down adds drain capacitance as
fast as current. The mirror version recovers the speed (a PMOS at full gate drive), but its
keep-alives and the sinks that hold the idle nodes against them raised the pump's idle power
from 0.41 to 0.75 mW at tt. A version fed by 1.2 V edge detectors (a short pulse at each edge,
no level drive) had no defined operating point: with both latch inputs idle high, the latch
kept whichever state the operating point found, and the first cycles carried hundreds of fC.

None of these is in the tree, and the layout is unchanged. What remains to be tried is the
level shift moved to the detector's inputs, where the shifter has half a reference cycle to
settle and its rising-edge delay is the same for refin and fdiv.

Still open
----------
* A 150 ps pulse (the PFD's shortest) gives no charge at ss (both sides alike): a
  dead zone between 150 and 250 ps there. The 3.3 V switch drive needs faster edges
  (a faster shifter, or switches driven at lower swing) before this closes.
* The buffer is a 5-transistor OTA with a PMOS input pair (bodies at the tail): it
  sources or sinks only its tail (Icp/2), so a lone UP or DN pulse moves dum by
  about 60 mV (1 pF) and it recovers within the cycle; its input range ends near
  2.3 V (hold error -8 mV at vctrl = 2.4 V after 300 ns, -21 mV after 100 ns, tt;
  -64 mV after 100 ns at ss).
* Power at tt: 0.58 mW idle (code 7, both currents in the dummy), 1.03 mW with the lock
  pulses (cp_tran), from vdd; ib's 20 uA is counted in the bias. Budget 0.8 mW. The latch
  nands (4u/3u) were not shrunk for power.
* After the latch gates, cp_dc (tt) still gives 23.6, 45.3 and 97.0 uA UP at codes 0, 7 and
  15, steps of 8.9 to 10.3 %, and UP and DN within 3.4 % over 0.6 to 2.7 V; cp_sbh (tt) holds
  out within 8.2 mV of vctrl (at 2.4 V, as before). Neither was rerun at ss or ff.
* cp_sbh at ss, vctrl = 2.4 V: 0.32 nA drawn from vctrl over 250-300 ns, while the
  buffer is still slewing (displacement current of the input pair's gate); the DC
  value after settling was not run.
