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
