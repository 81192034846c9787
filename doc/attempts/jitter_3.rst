Jitter, attempt 3: smaller gate filters for the wake from standby
=================================================================

Change
------

After attempt 2, a transient of v2i alone (tt, ita and itb held at 1.0 V,
ib stepped from 0 to 20 uA in 1 ns, vctrl = vref = 1.65 V) showed itb
within 0.1 % of its final value 4.75 us after the step, and within 0.01 %
after 5.6 us. The v2i before attempt 1 took 22 ns. The gate filters charge
their 6 pF through 50 kOhm and the diodes' 1/gm, in two poles one after the
other. The specification asks for relock within 100 ppm in 3 us after
standby, so a v2i that is still moving at 3 us puts that row at risk.

Both filter capacitors were cut from 63 um to 30 um square (about 1.35 pF),
with the resistors unchanged. The poles move to about 2 MHz. The same
transient then gives 0.1 % after 1.28 us and 0.01 % after 1.6 us. The
weighted .noise of ita and itb (band 8, tt) gives 71.1 Hz/√Hz at 1 MHz and
51.0 Hz/√Hz at 3 MHz, against 62.6 and 48.0 with 6 pF and 84.5 and 72.4
before attempt 1. A 0.66 pF variant (21 um square) settled in 0.75 us and
gave 76.4 and 55.5 Hz/√Hz.

Results
-------

The DC operating point of v2i is the same as in attempt 2, so the tuning
figures (fb, Kvco/N, band ends) are those of attempt 2. Bench noise by hand
(``--serial``), schematic, estimate:

====== ================== ================== ==================
corner figure             attempt 2 (6 pF)   attempt 3 (1.35 pF)
====== ================== ================== ==================
tt     jitter at 1.6 GHz  10.01 ps           10.57 ps
tt     jitter at 3.2 GHz  10.15 ps           10.89 ps
tt     tuning part        7.50/7.80 ps       8.23/8.75 ps
ss     jitter at 1.6 GHz  11.49 ps           12.19 ps
ss     jitter at 3.2 GHz  7.76 ps            8.33 ps
ff     jitter at 1.6 GHz  8.91 ps            9.12 ps
ff     jitter at 3.2 GHz  9.74 ps            10.10 ps
====== ================== ================== ==================

Outcome
-------

Kept. This is the final v2i, because a v2i that settles within the relock
time is worth more than the 0.2 to 0.7 ps that the larger filters saved.
The relock after standby was not simulated with either filter. The row
is missed at every corner, and the best figure that keeps the tuning range
and a fast wake is 10.89 ps at tt. What limits it is given in attempt 2:
the ring's own tail diodes and tank nodes, which v2i cannot reach.
