Recorded runs
=============

Runs too long for CI, each recorded once with its result (a failure too) and
its CPU time. The records are written by the scripts named in them.

loop_full_tt.txt
  ``python3 benches/loopfull.py --corner tt --us 0.25`` (``make loop-full``
  with a span of 0.25 us after the first edge in place of its 4 us), run on
  2026-12-20 on the same 8 cores as two sign-off runs, so its wall time
  (5430 s) says little; ngspice's CPU time was 2358 s for the band search, the
  fit, a 45 ns free run and 0.28 us of the whole synthesizer on transistors.
  The feedback went from +1000 ps at the first edge to -762 ps at the 20th,
  the course of the settling run (+1009 and -502 ps there, with the ring and
  dividers in the phase domain); with 25 cycles the run is too short to judge
  lock over 30, so it is recorded as failed. At that rate the 2.5 us that the
  settling run needs would take about 5 hours of CPU at tt (about 1900 s for the 0.28 us): the reason the
  loop rows use the specification's two-run form (design review, R9).

spur_step_tt.txt, spur_step_ss.txt, spur_step_ff.txt
  ``make spur-step CORNER=X FOLDER=...`` (benches/spurstep.py): bench loop's
  in-lock run and its free-ring floor again at half the largest step (5 ps),
  started from the state that bench loop's run at that corner left in its
  folder, against the figures that run printed, with the CPU time. The
  records here were run side by side with other sign-off runs on the
  machine.

crossings.rst
  ``python3 benches/crossings.py`` (``make crossings``): each block's shortest
  unit bench at the four crossings, with its criterion, result and CPU time.

drift.rst
  ``python3 benches/drift.py`` (``make drift``): the band searched at -40 C or
  105 C and the lock voltage it needs at the other end, tt, ss, ff, M = 4..8.

wake.rst
  ``python3 benches/wake.py`` (``make wake``): the ring's whole wake from
  standby on transistors at 105 C, tt, ss and ff, against bench standby's
  cheap estimate at the same band and control voltage, with its CPU time.
