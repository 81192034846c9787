Run cost, attempt 2: shorter oscillator points, KLU for the loop, pump apart
===========================================================================

Aim
---

As attempt 1: the whole sign-off run under 200 CPU-minutes, about 30 minutes
on 8 cores.

Change
------

A profile of every deck at tt (doc/design_notes/cost.rst) put most of the
cost in the loop's two long runs (about 40 %) and in about 200 oscillator
points a corner (about a third). The changes, each measured on its own first:

- Oscillator points stop as soon as their last edge is there, at a guess,
  and run on to the old length only while it is missing (benches/decks.py):
  20 % less simulated time in bench vco at tt, the same figures.
- The settling run and the ten cycles use ngspice's KLU solver (an eighth
  less CPU side by side, the same time points); the other decks keep Sparse,
  since KLU failed an oscillator point's operating point at ss.
- The phase step of the settling run acts on the divider's output phase,
  exact whatever the time steps (an accuracy fix, needed to judge trtol).
- Bench pump runs the offset alone, and bench pumpdet the detector and pump,
  so that fault cp_twin_nand_weak reruns 37 CPU-seconds a corner instead of
  about 140.
- The ten cycles release the divider at 5 ns instead of 12 ns.
- trtol 7 in the settling run (a quarter less) ran by hand at all three
  corners but stopped in the clean-clone run at tt (b747ddf); it went back
  to 3.

Tried and left out: a 10 ps largest step in the ten cycles (the ring ran
0.2 % slow), a leaner nonoverlap without its four mode flip-flops (9 % off the
settling run on a copy; it moves the mode registers into the logic, which
belongs with the drawn cell).

Result
------

The clean-clone run at eb6cab3: 279 CPU-minutes (the benches printed 268)
and 42 minutes on 8 cores, against 304 and 44 at 6bf60d0. By bench, in
CPU-minutes, eb6cab3 against 6bf60d0: loop 100 against 115 (the settling run
1,141 to 1,250 CPU-seconds a corner by ngspice's count against 1,266 to 1,404,
the ten cycles 620 to 858 against 750 to 1,000), blocks 46 against 53, vco 33
against 35, sampler 32 against 33, noise 25 against 25, standby 19 against
18, pump and pumpdet 13 against 10 for pump alone (the faults' share fell
instead: fault cp_twin_nand_weak now reruns the offset alone). Not met.

The same bench's CPU time moved by 10 to 25 % between runs with no change to
its decks (noise at tt 469, 510 and 434 CPU-seconds in three clean-clone
runs; vco at ss 779, 794 and 804 where a hand run beside fewer simulators took
657): on this machine the time of each simulation grows with the number
running beside it, so savings measured by hand show only in part in the
clean-clone run.

What is left: the loop's two long runs at three corners are about 100
CPU-minutes, with per-step cost set by the 650 to 970 MOSFETs evaluated at
every time point (the settling run's 290 reference cycles are fixed by the
logic's lock count, the loop's settling and the step's response); the
oscillator points of vco and blocks about 50. A third attempt would need the
mode registers moved into the logic with a leaner phase generator (9 % off
the settling run on a copy), and fewer oscillator points in bench blocks (only
the bands that can reach a target), which together are worth about 15
CPU-minutes by the measurements above, short of the 79 still over.
