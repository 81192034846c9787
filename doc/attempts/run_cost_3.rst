Run cost, attempt 3: shorter runs where no figure moves, a smaller phase generator
==================================================================================

Aim
---

As attempts 1 and 2: the whole sign-off run under 200 CPU-minutes, about 30
minutes on 8 cores.

Change
------

The clean-clone run at ef5e7e2 took 263 CPU-minutes (the benches printed
255): loop 98, blocks 43, vco 31, sampler 32, noise 25, standby 16, pumpdet
7, pump 3, logic 1. Each change below was measured by hand first
(doc/design_notes/cost.rst):

- The ten cycles on transistors run at a 10 ps largest step: 12,786 time
  points against 21,274 at tt, the same count, sign and power at every
  corner.
- The sampler's ripple run at reltol 1e-3: half the CPU, the reading on the
  run's numerical floor at either tolerance.
- Band searches walk from one band's frequency (three to four bands asked in
  place of five or six) in benches loop, standby and noise; the noise bench
  searches on the oscillator decks with their early stops.
- nonoverlap without its four mode flip-flops (the logic registers the
  modes): 228 MOSFETs in place of 284, within the machine's spread in the
  loop bench's two long runs.

Tried and left out:

- Oscillator points at 105 C starting their HBTs off with the nodeset
  (about 30 Newton iterations for an operating point in place of about
  1,250 in gmin stepping, bench vco at ss 594 against 738 CPU-seconds by
  hand): in the clean-clone run at edc32ff and in a hand run of bench
  standby at ff and 105 C, three decks stopped with 'timestep too small'
  in cml_div4 or gave a point with no supply current.
- A ladder of eight early stops for a deck's first oscillator point (2 to
  8 % less a deck by hand), which failed with the nodeset at 105 C.
- The settling run ended at the equations' settling time without the 1.2
  margin: the lock figure, read over the run's last 30 cycles, rose from
  36.86 to 60.50 ps at tt.
- Gear integration in the settling run: more time points.
- vmid only on the bands that a target lies on in bench blocks: the
  model's calibration moved.
- DC sweeps for the pump's 32 codes: more iterations at ss. Device bypass:
  no change with the kit's OSDI devices.

Result
------

The clean-clone run at 6abd708: 271 CPU-minutes (the benches printed 260)
and 39 minutes on 8 cores, SIGNOFF OPEN. By bench, in CPU-minutes, against
ef5e7e2: loop 92 against 98 (the ten cycles 421 to 553 CPU-seconds a corner
against 638 to 858, the settling run 1,204 to 1,305 against 1,141 to 1,250),
blocks 52 against 43, vco 35 against 31, noise 28 against 25, sampler 25
against 32, standby 17 against 16, pumpdet 9 against 7, pump 3 against 3.
Blocks and vco run the same decks as at ef5e7e2, and the settling run the
same number of iterations (230,363 against 231,653 at tt), but each
iteration took 5.66 against 5.21 ms: the machine ran about 9 % slower in
this run, and the benches that did not change took 10 to 20 % more. Scaled
by the settling run's time an iteration, the run would have taken about 249
CPU-minutes at ef5e7e2's speed. An earlier clean-clone run of this attempt
(edc32ff), which stopped at ss in three benches, had printed 180.8
CPU-minutes for the benches that finished, the loop 82 of them. Not met.

What is left
------------

The cost is the loop's two long runs at three corners (about 87
CPU-minutes: the settling run evaluates about 620 MOSFETs at each of about
57,000 time points a corner, set by the logic's lock count, the loop's
settling and the step's response), about 160 oscillator points a corner in
benches vco and blocks at about 10 CPU-seconds each under load (about 80
CPU-minutes; at 105 C half of each point is its operating point's gmin
stepping, which the HBTs started off would remove but which left decks
stopped in cml_div4), and the noise and sampler benches (about 50). Under
200 would need the oscillator points' operating points at 105 C made
robust, or a bench design that shares the oscillator points between vco
and blocks, and a machine that holds its speed through the run.
