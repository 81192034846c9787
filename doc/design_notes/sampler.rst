Sampler, phase generator and loop filter
========================================

Cells: ``cells/sampler.sch``, ``cells/nonoverlap.sch``, ``cells/lpf.sch``; level
``spice/cp_sampler.spice``. Benches: ``benches/unit/nov_modes.sp``,
``benches/unit/samp_pingpong.sp``, ``benches/unit/samp_standby.sp``, the
standby leakage and the sampling capacitors in ``benches/leakmeas.py``, and
the command bench ``sampler`` (``benches/sampler.py``). Technique: the two-path sampled loop filter
(Liang, Chen and Liu, "Spur-Suppression Techniques for Frequency Synthesizers",
IEEE TCAS-II, Aug. 2007, section II.B): the pump dumps onto one sampling
capacitor while the filter is isolated; in the next reference cycle that
capacitor shares with the filter while the other takes the pump. The swap is at
the reference's falling edge, away from the pump's pulses.

First cut, sized by hand
------------------------
* Switches: transmission gates, hv nmos 4/0.45 um and hv pmos 10/0.4 um.
  A 2/4 um gate measured 1.88 kOhm at 2.3 V (tt, 3.3 V gate drive), where the
  nmos is nearly off and the weak hv pmos carries it alone, so both were
  doubled and the pmos a little more: about 0.9 kOhm at the worst point.
* Dummies: half-width devices with drain and source tied, gated by the
  complement, on both sides of every sampler switch.
* Preset gates 16/0.45 and 40/0.4 um: about 150-200 Ohm at 1.25-2.05 V.
* lpf: rppd 1 x 53.9 um (14 kOhm), C1 four 70.7 um cap_cmim plates (30 pF),
  C2 one 21.6 um plate (0.7 pF).

What was run (first cut)
------------------------
All by ``python3 benches/rundeck.py DECK --corner C``; the pump is a 48 uA
stand-in current (bench only) except in ``samp_level.sp``; transparent and
standby hold (the pump's buffer on both Cs) are checked only as switch states.

* ``nov_modes.sp`` (tt, ss, ff): all four modes give the switch states of the
  mode table (preset with vmid and vhi, transparent, ping-pong, standby). The
  swap is 1.4-1.6 ns after ref's falling edge (tt), none within 1 ns of the
  rising edges. Gap 250 ps tt, 346 ps ss, 188 ps ff; the lower of each Cs's
  two gates stays under 15 mV through the swaps; true-to-complement skew under
  20 ps. Power 0.69 mW tt (0.60 ss, 0.80 ff), over the plan's 0.5 mW.
* ``samp_pingpong.sp`` (tt): with no pump charge the filter's charge moves
  -0.08, +0.07, +0.40 fC a cycle at vctrl 0.9, 1.65, 2.4 V (the last still
  carries vctrl settling onto C1 after the start; cycles 11-23 of a longer
  run gave -0.06 fC at 2.4 V); the alternating (50 MHz) step under 0.04 mV.
  With 24 fC a cycle, 97 % of it reaches the filter's capacitors (out's own
  capacitance and the switches' junctions are not in the count); C1's node
  then steps 0.705 mV a cycle (0.751 mV for all 24 fC on 31.97 pF); vctrl
  1.23 mV a cycle over cycles 8-13, the R drop still building.
* ``samp_ron.sp``: one switch at most 0.77 kOhm (2.25 V) tt, 1.14 kOhm ss.
* ``samp_preset.sp`` (tt): vctrl and C1 from 0.9 V to vhi (2.05 V, 1 kOhm
  source) within 10 mV in 203 ns: time constant about 43 ns (1 kOhm plus the
  two gates, about 215 Ohm each at 2.05 V).
* ``samp_level.sp`` (tt): cp_sampler with the drawn pump (as it stood at the
  time), lpf, up = dn = 0, code 7, ping-pong: C1's node fell 70 mV in 44 ns,
  a steady 48 uA out of the filter, the pump's whole nominal current. The same
  sampler and phases with the stand-in hold to 0.1 fC a cycle, so the current
  comes from the pump's output while idle; not investigated here.
* ``samp_leak.sp``: in standby vctrl and C1's node lose 120 pA together at
  0.9 V and 50 pA at 2.4 V at ss (105 C); under 1 pA at tt. (First cut; see
  Standby hold below.)

Standby hold
------------
In standby the filter floats for up to 10 ms, so every junction on vctrl and
C1's node counts. At 105 C the p+ junctions of the pmos halves into their
n-well at vdd dominate: a 40 um hv pmos with both sides on one node gives
80 pA at 0.9 V (ss), a 16 um hv nmos 0.16 pA. Channel leakage through the
preset gates is small in comparison (the leakage at vmid, where the preset
gate has no voltage across it, was still 93 pA).

The six pmos whose diffusions touch vctrl or c1n (the preset gates MPPV and
MPPC, the share switches MPSA and MPSB, the vctrl dummies MPDSAvctrl and
MPDSBvctrl) therefore sit in their own n-well, ``nwh``. Outside standby
``nwh`` is tied to vdd through MPWV, a weak pmos. In standby it is tied to
``out`` (MNWH and MPWH), which the pump's buffer holds at vctrl, so those
junctions see only the buffer's offset (about 7 mV). The preset path is a
T: the selects feed the inner node ``pin``, which MNHP and MPHP tie to
``out`` in standby, and nonoverlap turns every preset select off in standby
(``plo``, ``pmid`` and ``phi`` gated by ``sbhn``), so the buffer, not the
filter, supplies the selects' leakage. The sampler takes ``sbh`` and its
complement ``sbhb`` (new ports at the end of both cells' lists). The preset
gates keep their sizes, so the presets settle as before.

The drawn cell must give ``nwh`` a well of its own, apart from the pmos in
the vdd well, with MPWV, MPWH and MPHP in the vdd well.

Filter leakage in standby (``leakmeas.standby_leak_pa``: cp_sampler fed by
the bias, filter nodes forced, read at DC; schematic; current into vctrl and
c1n together, positive charging the filter):

============================= ======== ======== ======== ======== ========
case (105 C)                  0.9 V    vlo      vmid     vhi      2.4 V
============================= ======== ======== ======== ======== ========
ss, first cut                 126.5    111.5    93.0     73.5     53.2
ss                            7.1      5.1      3.4      1.9      0.5
ff at 3.465 V, first cut      415.9    241.1    147.6    102.7    83.0
ff at 3.465 V                 13.6     8.5      5.2      2.9      1.6
ff at 3.135 V, first cut      262.0    163.4    111.0    81.2     61.6
ff at 3.135 V (crossing)      9.6      6.2      3.7      1.7      0.0
============================= ======== ======== ======== ======== ========

All in pA. What is left is mostly on vctrl and charges it. Likely sources
are the pump's standby input switch (its pmos, in the pump, sits in the vdd
well) and the buffer's offset across the held junctions; it was not split
further. ``samp_preset.sp`` (tt) still settles in 203 ns to 10 mV,
and ``nov_modes.sp`` (tt) gives the same phases and 0.69 mW.
``samp_pingpong.sp`` (tt, now with 1 TOhm from every node to ground for its
operating point) gives a drift of -0.12, +0.14 and +0.64 fC a cycle at 0.9,
1.65 and 2.4 V, an alternating step under 0.05 mV, and 23.3 of 24 fC of pump
charge into the filter (C1's node 0.710 mV a cycle).

Sampling capacitors and switches
--------------------------------
``leakmeas.sampling_caps`` reads each capacitor and switch from the
sampler's admittance at vmid (1 MHz for the capacitance, 200 MHz for the
resistance, the switch closed less the switch open). Each capacitance is the
whole node as charge sharing sees it: the plate, the switches' junctions and
dummies and the wire. Schematic, by hand, no mismatch:

====== ====== ====== ================ ===============
corner CsA    CsB    Ron, share side  Ron, pump side
====== ====== ====== ================ ===============
tt     659 fF 659 fF 622 Ohm          621 Ohm
ss     719 fF 719 fF 1029 Ohm         1028 Ohm
ff     600 fF 600 fF 386 Ohm          386 Ohm
====== ====== ====== ================ ===============

These stand in the loop's equations in place of Cs scaled from C2 and a
fixed 1 kOhm. The 1 kOhm of the plan is exceeded at ss.

Half-rate spur
--------------
Bench ``sampler`` (``benches/sampler.py``) runs cp_sampler in ping-pong
with the pulses of a locked loop: refin and fdiv aligned, through the real
detector, trim at its reset code 7, with the filter, v2i and the ring's tail
devices as its load, all fed by the bias. The 50 MHz component of vctrl is
taken over two periods from 45 ns, after the straight line through the
window's ends is removed (the net charge of equal pulses ramps the filter).
Its peak dV gives the spur by narrow-band FM,
spur = 20 log10(Kvco dV / (2 x 50 MHz)) (a square wave of half step a has a
fundamental of 4a/pi). Kvco is the ring's gain at its output near the lock
voltage, on the band that the search picks for 3.2 GHz. The band is found by
walking from a first guess with the search's own rule, which picks the same
band on a monotonic bank and asks two or three bands at vmid. One more point
on that band is placed at twice the distance from vmid to the lock voltage
estimated with 500 MHz/V (at least 0.1 V away). Kvco is the slope of the chord
from vmid to that point and the lock voltage is read on the same chord. On a
quadratic curve the chord's slope is the slope at its middle, which falls
near the lock voltage. Each point runs only as long as its start-up and
reading take at 0.85 of the frequency expected from the points before it, and
a point that ends before its ring settles is run again at full length.

The reading over the window also holds what is left of the start-up
transient. At tt without mismatch it gave 5.8 uV over 65-145 ns, 7.0 uV over
65-105 ns and 11.7 uV over 45-85 ns. vctrl settles onto C1's node with a time
constant near 35 ns after the first share step pulls it down by about
2.5 mV. A run to 205 ns (tt, no mismatch) read 5.7 to 6.0 uV over two periods
from 125 ns on, while single periods anywhere after 45 ns read 4 to 14 uV, so
a few uV is the spread of the reading itself. Starting vctrl, out and both Cs
2 mV above C1's node cut that settling to a quarter (6.3 uV over 45-85 ns
against 9.4 uV, tt, both with trtol 20). The bench does not use it, because
the offset that cancels the settling follows the share step of each corner
and sample.

Runs of ``benches/sampler.py`` (schematic; the mismatch samples by hand with
the kit's mismatch libraries and the seed given, as sign-off writes its
header). Each pair was run with the same cells, the bench as it was before
its cost was cut (Kvco from a quadratic through vlo, vmid and vhi, the ripple
run in steps of at most 100 ps) and as it is now. The CPU times were taken on
a shared machine whose load changed between runs by up to a factor of 1.5:

=============== ====== ======= ======== ============ ======== ========== ========
run             bench  band    lock     Kvco         dV       spur       CPU
=============== ====== ======= ======== ============ ======== ========== ========
tt, no mismatch before 25      1.616 V  523.1 MHz/V  10.9 uV  -84.9 dBc  114 s
tt, no mismatch now    25      1.617 V  532.9 MHz/V  10.2 uV  -85.3 dBc  87 s
tt, seed 1      before 25      1.623 V  510.7 MHz/V  24.7 uV  -78.0 dBc  119 s
tt, seed 1      now    25      1.624 V  521.4 MHz/V  24.6 uV  -77.9 dBc  102 s
ss, seed 1      before 29      1.649 V  351.5 MHz/V  8.2 uV   -90.8 dBc  141 s
ss, seed 1      now    29      1.649 V  357.5 MHz/V  7.4 uV   -91.6 dBc  158 s
ff, seed 1      before 21      1.690 V  581.6 MHz/V  32.9 uV  -74.4 dBc  173 s
ff, seed 1      now    21      1.691 V  595.3 MHz/V  33.3 uV  -74.1 dBc  120 s
=============== ====== ======= ======== ============ ======== ========== ========

The two benches agree within 0.8 dB. Kvco from the chord near the lock
voltage is 1 to 2 % above the quadratic through three points 0.4 V apart.

The CPU time of a run at tt without mismatch, by step:

====================== ======== ======
step                   before   now
====================== ======== ======
presets                1.0 s    1.0 s
band search at vmid    25.9 s   13.3 s
gain on the band       15.8 s   6.4 s
ripple operating point 6.6 s    4.0 s
ripple run             64.3 s   61.4 s
whole bench            114 s    87 s
====================== ======== ======

The search asked band 24 twice before, and every point ran for the slowest
corner. The ripple run (85 ns) now takes steps of up to 500 ps between edges.
With trtol 20 as well it cost 49 s at tt, but the reading at ff with seed 1
rose from 33 to 53 uV, so trtol is left at its default. At ss and ff the
search asks three bands. The 45 s that fifteen runs in every sign-off run
need is not met, because the ripple run must still cover the 45 ns of
start-up.

Half-rate spur of the drawn cell
--------------------------------
On the extraction of the folded cell (9c5c483) the bench read -49.0, -49.4
and -46.4 dBc at tt, ss and ff, the worst of five mismatch samples, where
the schematic read -59.4, -65.9 and -59.3 dBc. The five samples at tt lay
within 1.7 dB, so most of the ripple came from the drawing itself.

The kick of every phase line into the held nodes, true line less
complement, was already small and alike in the two paths (extraction at 9c5c483,
charge at 3.3 V for one edge of each line):

====== ================== ================== ================== ==================
node   pma less pmab      sha less shab      pmb less pmbb      shb less shbb
====== ================== ================== ================== ==================
out    -0.020 fF -0.07 fC +0.000 fF +0.00 fC -0.002 fF -0.01 fC -0.005 fF -0.02 fC
vctrl  +0.000 fF +0.00 fC +0.332 fF +1.10 fC +0.008 fF +0.03 fC +0.392 fF +1.29 fC
csa    +0.110 fF +0.36 fC +0.068 fF +0.22 fC +0.003 fF +0.01 fC -0.001 fF -0.00 fC
csb    +0.000 fF +0.00 fC +0.000 fF +0.00 fC +0.115 fF +0.38 fC +0.073 fF +0.24 fC
c1n    none               none               none               none
====== ================== ================== ================== ==================

Every charge on the held nodes reaches the filter, at the swap or one swap
later, so these kicks give path A's swap and path B's swap nearly the same
net charge. To find what does differ, the bench's ripple deck was run by
hand at tt without mismatch (cp_sampler extracted, the rest schematic, the
filter starting at 1.617 V), each time with one part of the extraction
changed. The figure is the peak of vctrl's 50 MHz part over 45 to 85 ns.

======================================================================== ===========
extraction                                                               50 MHz
======================================================================== ===========
schematic, for comparison                                                16.5 uV
as drawn (9c5c483)                                                       724 uV
phase lines into out, vctrl, csa, csb and c1n moved to ground            571 uV
phase lines into pre, preb, sbh, sbhb, nwh and pin moved to ground       563 uV
the same, nwh alone                                                      568 uV
phase lines into each other moved to ground                              522 uV
the three groups above together                                          44.8 uV
each path's lines loaded alike (2.1 to 3.7 fF added to ground)           714 uV
the phase generator's own nets without their wire                        674 uV
phase lines without any capacitor but those to the held nodes            180 uV
shielded phase lines (7b40e2d)                                           142 uV
the same with the phase lines' coupling into the held nodes grounded     50.1 uV
shielded, each path's lines beside the other path's (not kept)           185 uV
shielded, the phase generator sized for its wire (547a12a)               126 uV
the same with vctrl's tracks out past CsA's columns (0622084)            81.1 uV
======================================================================== ===========

At ss (lock at 1.670 V) the same deck read 242 uV at 547a12a, 130 uV with
the phase lines' coupling into the held nodes moved to ground, and 201 uV at
0622084.

So the phase lines disturbed one another and the static lines beside them,
unequally in the two paths, and the fix is in the layout (design note of
the layout, Phase lines beside each other, and vctrl's tracks crossed by one
path). After both fixes the kick per edge reads:

====== ================== ================== ================== ==================
node   pma less pmab      sha less shab      pmb less pmbb      shb less shbb
====== ================== ================== ================== ==================
out    -0.019 fF -0.06 fC -0.000 fF -0.00 fC -0.008 fF -0.03 fC -0.001 fF -0.00 fC
vctrl  +0.001 fF +0.00 fC +0.284 fF +0.94 fC +0.001 fF +0.00 fC +0.294 fF +0.97 fC
csa    +0.109 fF +0.36 fC +0.068 fF +0.22 fC -0.000 fF -0.00 fC -0.000 fF -0.00 fC
csb    +0.000 fF +0.00 fC +0.000 fF +0.00 fC +0.112 fF +0.37 fC +0.075 fF +0.25 fC
c1n    none               none               none               none
====== ================== ================== ================== ==================

The phase lines now couple into one another by at most 1.0 fF (13.0 fF
before) and into pre, sbh and nwh by at most 1.0 fF (8.7 fF before).

Bench sampler now also prints ``dv_half_nominal_uv`` and
``spur_50m_nominal_dbc``. The first sample of each draw runs the ripple deck
once more with the kit's plain model sections and the same lock voltage and
gain. signoff's summary lists the two as none, since the other four samples
do not print them, and they stand in the first sample's log. Runs of
``signoff sim signoff/euclase.toml sampler --corner C``, five samples each,
cp_sampler extracted, the worst of five and the run without mismatch:

====== ========== ========== ========== ========== ========== ==========
corner schematic  9c5c483    547a12a    547a12a    0622084    0622084
       worst      worst      worst      nominal    worst      nominal
====== ========== ========== ========== ========== ========== ==========
tt     -59.4 dBc  -49.0 dBc  -57.23 dBc -62.64 dBc -58.93 dBc -66.15 dBc
ss     -65.9 dBc  -49.4 dBc  -61.93 dBc -61.71 dBc -63.54 dBc -63.35 dBc
ff     -59.3 dBc  -46.4 dBc  -60.61 dBc -63.56 dBc -58.08 dBc -69.81 dBc
====== ========== ========== ========== ========== ========== ==========

At 0622084 the five samples read -79.27 to -58.93 dBc at tt, -71.51 to
-63.54 dBc at ss and -85.65 to -58.08 dBc at ff, so the worst sample lies within
0.5, 2.4 and 1.2 dB of the schematic's. The drawn cell's own part is
92 uV at tt, 200 uV at ss and 52 uV at ff, and at ss it still sets the
worst sample. Bench standby at tt on 0622084 (105 C, cp_sampler extracted)
reads 4.78 pA of leakage into the held filter, a wake error of 2.21 ppm, a
wake step of 0.00703 mV and a relock in 1.455 us.

Open
----
* The drawn cell's own 50 MHz part (92, 200 and 52 uV at tt, ss and ff
  without mismatch) is still well over the schematic's (16.5 uV at tt). At ss
  130 uV of it stays with every phase line's coupling into the held nodes
  moved to ground, and that part was not traced.
* out couples 9.20 fF into vctrl since vctrl's tracks were lengthened (6.85 fF
  before). Bench loop's spur_ref was not run on this drawing.
* Bench ``sampler`` costs 85 to 160 s of CPU a run. A start that cancels the
  settling of vctrl onto C1's node would let the ripple run end earlier.
* Gap over 300 ps at ss (338 to 340 ps on the schematic). The phase
  generator takes 1.06 mW at tt since it was sized for its drawn wire
  (0.65 mW before), against 0.5 mW planned.
* Switch resistance 1.14 kOhm at ss (1 kOhm asked).
* The well ``nwh`` moves from vdd to vctrl at standby entry and back at
  wake and couples charge into the filter through the p+ junctions.
  ``samp_standby.sp`` (tt, filter at 1.25 V, no pump pulses) gives
  -1.9 mV on c1n and vctrl at entry and +1.7 mV on c1n at wake (net
  -0.2 mV), inside the 20 mV that a joining capacitor may be off. It was
  not run at ss or ff, nor with the filter at 0.9 V, where the swing is
  larger by about a sixth.
* Charge injection of the preset gates at the end of a preset is not
  cancelled (no dummies there); the loop acquires in transparent mode after.

Failures on the way
-------------------
Sampler: standby leakage over 100 pA at 105 C (``leakmeas``, ss and ff).
  126 pA at 0.9 V and 112 pA at vlo at ss, 416 pA and 241 pA at ff, from the
  pmos p+ junctions to the vdd well on vctrl and c1n (found by removing the
  preset and share devices one group at a time). Smaller gates alone could
  not reach the budget with margin and would slow the presets. Fix: the
  switched well and the held T described above.

Sampler bench: no operating point for the ripple run (``sampler``, tt).
  With the bias, cp_sampler and v2i together the operating point failed on
  the bias's HBT at every stepping method. Fix (bench): an operating point
  alone with 1 GOhm from every node to ground writes the guess, and the run
  starts from it with 1 TOhm (2 pA on vctrl at 1.6 V).

Leakage bench: a DC run alone loses standby (``leakmeas``, ss).
  An operating point of cp_sampler lands in whatever state the mode
  register's latches pick (preset or ping-pong was seen), and from the end of
  a transient it falls back on gmin stepping and loses the state again. The
  bias's HBT also finds no operating point with sb high, nor with the filter
  forced to 0.9 V at the start. Fix (bench): nodesets on the mode register,
  the bias awake, the run started with the filter at the middle voltage, and
  the forced voltage stepped with 1 us at each, read at its end; the state is
  checked at each point. The readings agree with single DC points within
  0.1 pA where those converged.

Nonoverlap: no operating point at the ss_bcs crossing (``nov_modes.sp``).
  On the cells before the last changes to nonoverlap and the sampler, the
  deck stopped in its operating point ("timestep too small") with ss devices
  and bcs passives at 27 C. Fix (bench): ``.options rshunt=1e12``, 1 TOhm from
  every node to ground, as the CML decks carry. The present cells find the
  point without it, but only by source stepping after gmin stepping fails
  (hand run, 75 CPU-seconds), so the option stays.

Nonoverlap: break-before-make gap too long (``nov_modes.sp``, tt).
  The first phase driver ran request NAND, gap NAND, two inverters and the
  output inverter, all near minimum width: gap 471 ps, and the complement led
  the true gate by 50 ps. Fix: the gap is taken by one gate from the other
  switch's complement line (y = not(request and (other off or transparent)))
  and the driver is an always-on gate (true line) against an inverter
  (complement line), then the output stage: gap 250 ps, skew under 12 ps.

Nonoverlap: a driver with a separate gate for each polarity (``nov_modes.sp``, tt).
  To shorten the gap to two stages I gave the true and the complement line
  each its own gap gate (the AND-OR gate and its dual). Each then waited on a
  different feedback line and took its request through a different number of
  stages: skew between a switch's nmos and pmos gate of 170-270 ps and an
  overlap of 0.7 V on path B. Dropped; back to the one-gate driver above.

Nonoverlap: path B one inverter behind path A (``samp_pingpong.sp``, tt).
  pmB's request was the complement of shB's through one more inverter, so at
  one of the two swaps B's switches moved 200 ps after A's. The filter then saw
  a step that alternated from cycle to cycle (A joining, then B): 0.6, 1.6 and
  4.3 mV at vctrl 0.9, 1.65 and 2.4 V, a 50 MHz spur source, while the mean
  drift stayed under 0.3 fC a cycle. Fix: pmB's request is taken in two NOR
  levels (qm1 and (qm0 or T)), as deep as the other three; the four gate edges
  of each swap now fall within 20 ps of each other and the alternating step is
  under 0.11 mV at all three voltages.

Sampler bench: flip-flops' power-up preset select (``samp_pingpong.sp``, tt).
  Started straight in ping-pong, the first 5 ns ran with whatever the
  registers powered up in; with pre on and vlo chosen, vctrl fell from 2.4 to
  2.24 V before the first falling edge, and its slow return to C1's node read
  as a drift of -1.0 fC a cycle at 2.4 V. Over cycles 11 to 23 the same run
  gave -0.06 fC a cycle. Fix (bench): the first cycle is preset to vpre.

Nonoverlap: registered mode nets named like the inputs.
  ``M1`` (registered) and the input pin ``m1`` are one net in SPICE, which is
  case-blind. Renamed the registered nets ``qm1``, ``qm0``, ``qp1``, ``qp0``
  before the first run.

Sampler bench: the ripple run started in another state (``sampler``, tt).
  With reltol 1e-3 in place of 1e-4, or with 1 GOhm from every node in the
  run itself and no node voltages from the separate operating point, vctrl
  rose by 85 mV in the first cycle and the reading was near 0.6 mV. The run keeps
  reltol 1e-4 and its operating point from the separate one; only the
  truncation tolerance and the largest step were relaxed.

Sampler bench: the first deck ran over ten minutes (``samp_pingpong.sp``, tt).
  Four runs of 323 ns with reltol 1e-5 and every node saved (1.3 GB). Stopped
  it; the deck now starts in ping-pong from node values set by ``.ic``, saves
  only the nodes it measures, and uses reltol 1e-4 over ten cycles.

Sampler bench: ``uic`` with a partial ``.ic`` (``samp_pingpong.sp``, tt).
  ``uic`` starts every node not named at 0 V, so the preset lines behind their
  1 kOhm jumped at the first step and the run stopped (time step too small at
  vlo). Fix: no ``uic``; the operating point honours the ``.ic`` nodes.
