Run cost, attempt 1: one simulator a core, lengths from the loop's equations
===========================================================================

Aim
---

The whole sign-off run (``.ci/run`` on a clean clone) under 200 CPU-minutes,
so that CI's 120 minutes also hold on a machine with two cores, and about 30
minutes on 8 cores (design review L3).

Change
------

Before it, a clean-clone run with three of the eight benches took 345
CPU-minutes and 54 minutes, with 43 ngspice processes seen on 8 cores.

- Every simulator launch takes one of the machine's core slots (a file lock
  each, benches/spicerun.py), so benches run side by side never run more
  simulators than cores.
- Oscillator points start from a nodeset below 90 C and read every whole
  period after three; no point is simulated twice in one bench.
- One ten-cycle run, which stops at the divider's first edge and places the
  reference from it, in place of a run that simulated its first 30 ns twice.
- The settling run ends once the phase step's response has settled within
  5 % of the step by the loop's equations at the gains measured at the corner
  (with a margin of 1.2), in place of a fixed 2.5 us; ngspice's trtol 3 in
  place of the 1 that XSPICE devices impose.

Result
------

The clean-clone run at f423bc8, with all eight benches and all three corners
of the loop: 330 CPU-minutes (the benches printed 310) and 53 minutes on 8
cores; at 6bf60d0, with the same code paths, 304 CPU-minutes (the benches
288) and 44 minutes. The loop bench took 115 of it (the settling run 1,420 to
1,600 CPU-seconds a corner, the ten cycles 900 to 1,160), blocks 53, vco 35,
sampler 33, noise 25, standby 18, pump 10. Not met.
