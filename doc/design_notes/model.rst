Real-number model
=================

Failures met while building ``model/`` and ``benches/modelrun.py``, all with
``tests/cases/model_nominal.params`` (plan values).

Filter step too slow (euclase_run step, 8.7 us)
  The first filter solved each step with nested loops over 4 x 4 arrays in
  automatic tasks: about 100 us of CPU a step in vvp, 7.1 s for the run and
  26 s for a 40 us cold start. Fix: the modal matrices of each topology are
  computed once and the step is written out term by term, with the
  exponentials of a whole step kept. The same run took 1.3 s and gave the
  same compares to 0.001 ps.

Feedback edges late once the filter skipped steps (euclase_run step)
  With the step stretched while vctrl is quiet, acquisition fell into a
  limit cycle of about 375 ps. The ring gave out its edges one
  ``time_step_s`` after their time, but the filter then updated it up to
  2.5 ns apart, so edges were clamped late. Fix: the ring advances on its own
  ``time_step_s`` step, and the filter's updates only retune it. Compares
  during acquisition moved by at most 1.7 ps against the fixed step.

First register write lost (euclase_run coldstart, M = 4 to 8)
  All five cold starts locked at M = 8. M was written one reference edge
  after ``rst_n`` rose, while the logic's reset synchroniser still held its
  registers for two cycles. Fix: the testbench waits four edges first.

Standby assertions at every wake (euclase_run relock)
  ``standby_hold`` read vctrl before the filter had been stepped over the
  standby (it is not stepped there), and ``stale_cs`` compared each sampling
  capacitor's voltage at standby entry with vctrl after the droop, although
  the pump's buffer holds both at vctrl. Fix: the check steps the filter
  first, and the capacitors take vctrl as they leave standby.

Start phases in pairs (relock_us, M = 4 to 8)
  Phases 0 and 3, and 1 and 2, gave the same first error at wake.
  ``ring_clk`` took the parity of the ring's cycle number, which starts again
  at every wake, so when it was left high the first cycle after wake made no
  edge. Fix: the parity of a count of edges given out that never restarts.
  The four phases now give first errors one ring period apart (1113, 1740,
  2365 and 2989 ps at M = 4).

Long standby (relock_us, 100 pA)
  With the reference running, 10 ms of standby took 20 CPU-seconds a case,
  400 s for the 20 cases. Fix: the reference pauses inside the standby, 1 us
  after entry to 1 us before the wake write, while the droop is taken over the
  whole 10 ms. At M = 4, start phase 1, both gave 1.465 us and a first error of
  2.989 ns.

Model partly typical at ss and ff (benches blocks, loop and standby)
  The model took the detector's reset pulse, the late threshold, the
  reference skew, the divider's delay, the preset resistance, the pump's
  offset charge and the standby leakage from fixed tt or plan values at every
  corner. Fix: four short decks in the same bench measure the first six at
  its corner (``benches/modelmeas.py``), the standby leakage run gives
  ``leak_a``, and ``modelrun.params_from_blocks`` refuses a set that lacks any
  of them. At tt (bench blocks, ``signoff sim``) the detector run gives a
  266 ps reset pulse with 25 fF on UP and DN (246 ps in pfd_late with 10 fF),
  a threshold of 0.925 ns for either sign and 113 ps of skew, tspc_div
  342 ps, the preset 1,267 to 1,496 Ohm, the offset charge -0.27 to -0.03 fC
  and the leakage 0.09 pA at 27 C. Bench standby at ff and 105 C
  (``signoff sim``) measures its set at 105 C (reset pulse 207 ps, threshold
  0.725 ns, tspc_div 269 ps, preset 1,280 Ohm, leakage 16.16 pA) and gives
  relock_schematic_us 1.335 against 1.465 with the fixed values, in
  706 CPU-seconds on a loaded machine.

Detector run over a couple of CPU-minutes (modelmeas, tt)
  The first ladder had errors from 0.40 to 1.60 ns in 25 ps steps after three
  aligned cycles: 92 of the 145 CPU-seconds that the model's runs took at tt.
  A 50 ps largest step instead of 20 ps read the reset pulse 14 ps long and
  the early threshold 50 ps late, and 10 ps moved nothing by more than 1 ps.
  Fix: 0.1 ns steps from 0.45 to 1.55 ns after two aligned cycles, which
  give the threshold to within 50 ps: 88 to 98 CPU-seconds a corner for
  every run of the model's parameters, the presets included. Bench blocks
  at tt with it (``signoff sim``) prints the same six figures as before,
  late_after_s 1.166 ns, in 1,160 CPU-seconds.

Trim judged at a code the logic does not pick (bench blocks, tt)
  The benches took the code whose Icp Kvco/N is nearest its target in ratio,
  from the measured pump currents. The logic takes it from fixed limits on
  its count difference, made for a pump of 24 uA × 1.097^code, so at tt,
  M = 7, the model's cold start chose trim 4 for band 22 while bench blocks
  judged the band at 5. Fix: ``tuning.rtl_trim`` is the logic's rule on its
  counts, checked against the RTL in Icarus (``tests/test_trim_rule.py``).
  Bench blocks judges every band and N at each code that a window can give
  on the measured curve (a window of 256 cycles counts the whole number below
  or above its mean), and logs the ratio's code where it is not among them.
  Bench loop and the standby's held codes take the code of the nearest
  counts. At tt band 22, N 28 can take 4 or 5, the ratio's code was among
  the logic's in all 31 rows, and the rows stay met: bandwidth 1.731 to
  2.392 MHz, phase margin 59.35 degrees, cold start 17.43 us. At ss the
  logic picks one code above the ratio's in 7 pairs and at ff one below in
  4, and the rows stay met there too: 1.984 to 2.842 MHz and 58.48 degrees
  at ss, 1.666 to 2.136 MHz and 56.93 degrees at ff (bench blocks by
  ``signoff sim``, 1,418, 1,842 and 1,143 CPU-seconds on a loaded machine).

Pump linear at the ladder's slope (bench loop, tt, extracted cp_sampler)
  With every code's current scaled to the drawn pump's slope within 50 ps
  (55.65 uA at code 5, 1.477 times the schematic cp's DC current), the
  model settled faster than the transistor loop after the 500 ps step: at
  every fifth edge 500, 330, 120, -11, -70 and -86 ps against 493, 395,
  211, 47, -63 and -115 ps, 18.30 % of the step at the worst edge. The
  ladder gives 45, 41 and 37 uA over 50-100, 100-250 and 250-500 ps, so a
  long pulse delivers less than the slope. Fix: the model's pump takes the
  ladder's shape (``pump_shape_k``); with 0.812, 0.735, 0.660 and 0.677 it
  gives 500, 375, 202, 65, -23 and -66 ps, 11.87 %. Both figures come from
  the model run by hand on that bench run's parameters and response
  (``modelrun.phase_step``), since the bench stopped before its own model
  run. The transistor loop still overshoots further (-133 ps at the 30th
  edge against -79); the output node's carry, which the model's filter does
  not take, lags the loop by about 3 degrees at its crossover.
