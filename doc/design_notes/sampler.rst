Sampler, phase generator and loop filter
========================================

Cells: ``cells/sampler.sch``, ``cells/nonoverlap.sch``, ``cells/lpf.sch``; level
``spice/cp_sampler.spice``. Benches: ``benches/unit/nov_modes.sp``,
``benches/unit/samp_pingpong.sp``. Technique: the two-path sampled loop filter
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
  0.9 V and 50 pA at 2.4 V at ss (105 C); under 1 pA at tt.

Open
----
* Gap over 300 ps at ss (346 ps); power 0.69 mW against 0.5 mW.
* Standby leakage at 105 C (sampler alone) over the 100 pA budget at the low
  end of the window: the preset gates' junctions and channels on vctrl and
  C1's node. To look at: smaller preset gates, or a T-gate whose middle node
  is held at vctrl in standby.
* Switch resistance 1.14 kOhm at ss (1 kOhm asked).
* Charge injection of the preset gates at the end of a preset is not
  cancelled (no dummies there); the loop acquires in transparent mode after.

Failures on the way
-------------------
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

Sampler bench: the first deck ran over ten minutes (``samp_pingpong.sp``, tt).
  Four runs of 323 ns with reltol 1e-5 and every node saved (1.3 GB). Stopped
  it; the deck now starts in ping-pong from node values set by ``.ic``, saves
  only the nodes it measures, and uses reltol 1e-4 over ten cycles.

Sampler bench: ``uic`` with a partial ``.ic`` (``samp_pingpong.sp``, tt).
  ``uic`` starts every node not named at 0 V, so the preset lines behind their
  1 kOhm jumped at the first step and the run stopped (time step too small at
  vlo). Fix: no ``uic``; the operating point honours the ``.ic`` nodes.
