Phase generator without mode flip-flops
=======================================

The mode (``m1 m0``) and the preset select (``ps1 ps0``) used to be retimed in
nonoverlap by four flip-flops on the reference's falling edge. The logic now
registers both there itself. The sequencer computes a request on the rising
edge and takes it into its falling-edge output stage, beside ``pfd_rst``,
``sb`` and the late copy of ``div_hold``, with the same reset values (preset,
vmid). In nonoverlap each mode line runs from its level shifter through two
inverters (0.6/1.5 um, the sizes of the old slave's two inverters) to the
nets the phase decoder already used (``qm1``/``qm1b``, ``qm0``/``qm0b``,
``qp1``/``qp1b``, ``qp0``/``qp0b``), so the decoder and the output stages
are unchanged. The path toggle keeps its flip-flop and its clock inverters.
The wire loads were left as they were. The cell has 228 MOSFETs instead of
284.

The change serves the cost of the loop bench's transistor runs, whose time
per iteration grows nearly with the MOSFET count, and the area of the drawn
cell cp_sampler.

Clock inverters kept at 1/2.5 um (ripple deck, tt)
  With the flip-flops gone, ``ck`` and ``ckb`` drive four gate pairs instead
  of twenty, and were first shrunk to 0.6/1.5 um. On the sampler bench's
  ripple deck at tt without mismatch, at 1.60 V, vctrl's 50 MHz component was
  then 5.2 uV against 1.0 uV with 1/2.5 um (6.2 uV with the old cell), and on
  the deck of mismatch sample 4 it was 81 against 76 uV. The small saving in
  area was not worth it, so the inverters keep their size.

Ripple run started with the detector half set (bench sampler, tt)
  Without the ``.ic`` on the flip-flops' latches, the ripple run's operating
  point left ``up`` and ``dn`` near 0.64 V, and the first cycle held UP for
  9 ns. vctrl jumped by 100 mV at the first swap and was still settling in
  the window, so two of five mismatch samples read near -50 dBc (vctrl drift
  up to 860 mV/us). The cell was not at fault. Fix: the ripple deck starts
  the detector idle (``.ic`` with ``up`` and ``dn`` at 0).

Model: modes unknown before the logic's reset (bench logic)
  With the model's nonoverlap passing ``mode`` and ``preset_sel`` through a
  continuous assignment, the filter model read both as unknown at time 0,
  before the logic's reset had set them, and its switch state never left
  that value. The presets then never reached the filter, vctrl stayed at
  vmid through the trim, and calibration ended in ``cal_fail`` (r2_scale at
  both scales and band_edge at M = 4 among the runs read). Fix: the model
  passes on a level only when it is known, starting from preset at vmid as
  the flip-flops did.

Sized for the drawn wire
------------------------
On the drawn cell the phase generator ended the swap only 0.81 ns before UP
at ss (make cellcheck at 9c5c483), because each node of its chain carries 16
to 53 fF of wire on stages sized for the schematic's 4 to 10 fF. Traced on
bench sampler's ripple deck at ss by hand (cp_sampler extracted), ref's
falling edge reached refh after 0.63 ns, ck 0.97, ckb 1.17, T 1.66, Tb 2.28
and the last phase edge 4.34 ns, 0.77 ns before UP (with the shielded phase
lines of 7b40e2d). Tb alone took 0.62 ns from T, on a 0.6/1.5 um inverter
into 36 fF, and the make waits for the other path's break through a gap gate
and a driver twice over.

The stages that drive the chain's wire grew, with the same topology, in the
schematic and in the drawing. The mode, preset and standby gates keep their
sizes, and the drawing gives the resized gates kinds of their own.

=============================== ============== ==============
stage                           before (n/p)   now (n/p)
=============================== ============== ==============
ref shifter's pull-downs        4 um           6 um
ref shifter's input inverter    0.5/1 um       1/2 um
ck and ckb                      1/2.5 um       2/5 um
toggle's T inverter             0.6/1.5 um     1.2/3 um
toggle's Tb inverter            0.6/1.5 um     2.4/6 um
decode NAND2 (six)              1.2/1.5 um     2.4/3 um
decode NOR2 (two)               0.6/3 um       1.2/6 um
gap gates (four)                3.2/3-4 um     4.8/4.5-6 um
phase drivers, first stages     1.2/3, 2.4/6   1.8/4.5, 3.6/9
phase drivers, output stages    3/7.5 um       6/15 um
=============================== ============== ==============

On the same deck at ss ref's falling edge now reaches refh after 0.46 ns, ck
0.69, ckb 0.82, T 1.31, Tb 1.56 and the last phase edge 3.09 ns, 2.02 ns
before UP. The gaps there are 0.46 to 0.48 ns and true and complement lines
cross within 16 ps. ``nov_modes.sp`` on the schematic gives the mode table's
switch states in every mode as before, gaps of 249 to 251, 338 to 340 and
191 to 194 ps at tt, ss and ff (the gap gates' one stage sets them on both
sizes), the lower gate of each capacitor under 15 mV through the swaps, the
swap 1.16 to 1.44 ns after ref falls at tt, and 1.06, 0.92 and 1.24 mW at tt,
ss and ff (0.65 mW at tt before). The power is the price of the speed, and
the drawn wire adds to it.

``make cellcheck CORNER=ss`` on the drawing of 0622084 (435 CPU-seconds,
the same figures as at 0acb90b) ends the swap 3.08 ns after ref falls and 2.02 ns before the next UP, against
2.11 and 2.99 ns on the schematic (0.81 ns before UP at 9c5c483). The same
run gives the drawn pump 1.416 and 1.253 times the schematic's charge for a
100 ps and a 500 ps error (1.65 and 1.21 before); the pump's pulse path is
not changed here.

Notes without their positions (LVS of cp_sampler)
  The first commit of these sizes rewrote the resized devices' notes in
  ``cells/nonoverlap.sch`` without the coordinates that follow each text,
  and xschem then netlisted 149 of the 228 devices. ``signoff extract
  signoff/cp_sampler.toml`` failed LVS (179 NMOS in the layout, 139 in the
  schematic, parallel ones as one). Fix: each note's position restored from
  the version before; the netlist has 228 devices and ``signoff run
  signoff/cp_sampler.toml`` ends SIGNOFF PASS (leak 5.14, 4.38 and 7.07 pA at
  tt, ss and ff).

Benches without the flip-flops
------------------------------
The decks that loaded the flip-flops no longer do. The loop's transistor deck
(ten cycles) had two early reference pulses, at 0.3 and 2.3 ns, to load them
while the detector was held in reset. They are gone, and the divider is
released at 3 ns instead of 5 ns. In that run at tt the ring, kicked at
10 ps, reached its full swing (0.207 V peak between op and on) within
0.5 ns, so 3 ns leaves room for the slower ring at ss. The sampler's ripple
deck and the unit decks ``samp_standby.sp`` and ``samp_preset.sp`` lost their
``.ic`` on the flip-flops' latches, and the standby leakage deck lost its
``.nodeset`` on them. Decks that change the mode now do so 0.2 ns after a
falling reference edge, as the logic does. ``samp_preset.sp`` starts in
standby and drives ``m1 m0`` to preset at the first falling edge.

Each run of bench logic now also checks that ``mode`` and ``preset_sel``
change only at ref's falling edge. With the sequencer as it was (both
changing on the rising edge) the check fails with 5 changes off the edge in
the r2_scale run.

What was run
------------
All on the schematic, at tt, with the final cell unless marked.

* ``nov_modes.sp`` (hand run, 45 CPU-seconds): every mode gives the switch
  states of the mode table. Gap 248 to 250 ps, the lower of each Cs's two
  gates under 12 mV through the swaps, true-to-complement skew under 12 ps,
  swap 1.32 to 1.50 ns after ref's falling edge (1.4 to 1.6 ns before).
  Power 0.65 mW (0.69 mW before). ss and ff were not run.
* Bench logic (Icarus, the RTL and the real-number model): 35 runs, 262
  checks, none failed.
* Bench loop: lock_phase_ps 37.89, handover_step_mv 0.38, model_error_pct
  6.6, spur_100m_schematic_dbc -69.25, count_error 0, correction_sign 1,
  power_mw 45.61. The settling run took 1,157 CPU-seconds and the ten cycles
  629 (ngspice's own totals) against 1,207 and 638 in the clean-clone run at
  eb6cab3. These runs were made on a shared machine at different times. A
  first run with the 0.6/1.5 um clock inverters took 1,237 and 652.
* The ten-cycle deck cut to 30 ns (the early pulses and the release at 5 ns
  kept in both), with the old and the new nonoverlap, run by hand one after
  the other, new, old, new, old: 165, 149, 145 and 167 CPU-seconds, each with
  5,050 time points and about 19,020 iterations. The saving in this deck,
  where nonoverlap is a small part of the whole synthesizer, is below the
  machine's spread of 15 %.
* Bench sampler (five mismatch samples): spur_50m_dbc -79.5 to -68.0. The
  clean-clone run at eb6cab3 gave -77.7 or lower. The samples are not the
  same ones, because the 56 devices removed ahead of the sampler in the
  netlist shift every later mismatch draw. Without mismatch, on the same
  deck at 1.60 V, the old cell gave 6.2 uV of 50 MHz ripple and the new one
  1.0 uV.
* Bench standby (105 C): leak_pa 5.86, relock_schematic_us 1.525 (5.85 and
  1.525 at eb6cab3).
* ``samp_preset.sp`` (hand run): the preset gates turn on 0.9 ns after the
  mode change at 5.2 ns, and vctrl and C1's node come within 10 mV of vhi at
  204 and 209 ns. ``samp_standby.sp`` (hand run): -1.96 mV on c1n and
  -1.72 mV on vctrl at entry, +1.71 mV on c1n at wake.
* ``samp_pingpong.sp`` (hand run, 121 CPU-seconds): with no pump charge the
  filter's charge moves -0.07, +0.06 and +0.39 fC a cycle at 0.9, 1.65 and
  2.4 V, and the alternating step stays under 0.04 mV. Of 24 fC a cycle,
  23.3 fC reach the filter's capacitors, and C1's node steps 0.70 mV a cycle.

Standby leakage at 105 C without the flip-flops' nodesets
---------------------------------------------------------

In the clean-clone run at edc32ff bench standby stopped at ss and ff (both
at 105 C): the leakage deck's operating point failed through gmin and
source stepping ("Transient op failed, timestep too small"). The deck had
started in standby from nodesets on the flip-flops' nodes, which went with
them, and the two left on ``qm1`` and ``qm0`` were not enough. Fix
(benches/leakmeas.py): nodesets along each mode line from its level shifter
(``m1h``, ``lm1_xb``, ``qm1b`` and the same for m0), and from 90 C up the
bias's HBTs start the operating point off (The sign-off run's cost,
Operating points at 105 C). By
hand on that run's decks, ss then converged with the nodesets alone and ff
with both (by source stepping), with 6.9 and 9.7 pA into vctrl at the first
held voltage. In the clean-clone run at 6abd708 the worst leakage over vlo
to vhi came out 5.86, 5.06 and 16.16 pA at tt, ss and ff (105 C), against
5.85, 5.05 and 8.46 pA at ef5e7e2; at ff it is now largest into c1n at vhi
(-11.2 pA). The cause of the change at ff was not traced.
