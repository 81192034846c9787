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
