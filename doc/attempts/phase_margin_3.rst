Phase margin, attempt 3: a lower gain from the trim
===================================================

Change
------

The trim's count limits (TRIM_Q in rtl/ and benches/tuning.py) set the
pump code so that the schematic pump's DC current times Kvco/N meets one
target. At ss the drawn pump's slope is 1.81 times that current, against
1.41 at tt and 1.04 at ff, so the loop at ss runs at about 1.3 times the
gain it has at tt. The change considered was a lower target, so that the
loop at ss is brought down.

Results
-------

model/loop.py over the 32 rows that bench blocks judged at ss
(``signoff sim signoff/euclase.toml blocks --corner ss`` at 27b9c97,
extracted cp_sampler), each row's pump current scaled, with a delay of
6.2 ns:

====== ====================== ================ ================
scale  phase_margin, least    bandwidth, most  bandwidth, least
====== ====================== ================ ================
1.00   40.6 deg               5.11 MHz         3.46 MHz
0.85   44.1 deg               4.53 MHz         3.18 MHz
0.80   45.4 deg               4.33 MHz         3.00 MHz
0.70   47.9 deg               3.89 MHz         2.64 MHz
====== ====================== ================ ================

The target is one figure for every corner, since the logic can't tell the
corner, so tt and ff would come down by the same share. Bench noise closes
the loop on the schematic pump's current at the code the trim picks, and
its estimate is dominated by the ring's own noise (ring tuning, tank nodes
and tails, high-passed by the loop). For noise that falls as 1/f² the
integrated jitter grows as the crossover's inverse square root, and for
1/f³ as its inverse, so a gain of 0.7 to 0.8 raises the jitter estimate by
12 % to 43 %, over a tenth of the listed miss (10.67 to 12.11 ps). Bench
noise was not run with the lower target.

Outcome
-------

Not built. A lower target meets the row at ss only by worsening the jitter
by more than a tenth. The loop's gain at ss comes from the drawn pump's
stretch of short pulses (pump_drawn on signoff/pending), which is largest
at ss (1.81 times the DC current, against 1.41 at tt and 1.04 at ff). A
pulse path without that stretch would lower the gain at ss the most.
