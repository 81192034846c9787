Phase margin, attempt 4: a longer reset pulse in the detector
=============================================================

Cause looked at
---------------

The loop's gain at ss is the drawn pump's slope where the loop sits, 1.811
times the schematic cp's DC current at ss, against 1.413 at tt and 1.035 at
ff (the ladder of bench blocks on the extracted cp_sampler). In lock both UP
and DN last about one reset pulse of the detector (339 ps at ss, 246 ps at
tt, 181 ps at ff), and a small phase error lengthens one of them. The
ladder's slope is the pump's current at that point of its pulse: the drawn
pulse path's level shift (doc/design_notes/cp.rst, the pulse path with equal
edges) gives a current that still moves a few hundred picoseconds into each
pulse, well above its DC value at ss. A longer reset pulse puts the lock
point where the pump's current has come near its DC value, so the loop's
gain at ss falls most, with no change to the trim or to the drawn cell.

Change
------

cells/pfd.sch: an inverter pair (gd1, gd2) between g and the reset's
inverter g1, and the same pair in each late line (eu5, eu6 and ed5, ed6),
so that the late threshold keeps its distance from the reset pulse. Each new
node carries its 2 fF wire estimate. Two sizes were run. The change was
committed as 0f1fa93 and taken back out in the next commit (Outcome).

Results
-------

Reset pulse (pfd_late by hand, schematic):

======================================== ========= ========= =========
pair                                     tt        ss        ff
======================================== ========= ========= =========
none (before)                            246 ps    339 ps    181 ps
0.6/0.3 um                               347 ps    484 ps    251 ps
1.2/0.6 um                               318 ps    441 ps    232 ps
1.2/0.6 um, fdb dummy 3/1.5 um           313 ps    434 ps    229 ps
======================================== ========= ========= =========

The ladder at code 7 with vctrl held at 1.65 V (pfd and extracted
cp_sampler, by hand, before the pair's wire estimates were added; slope
within 50 ps): 87.6 uA before and 50.6 uA with the minimum pair at ss,
63.3 and 45.1 uA at tt, 51.9 and 41.7 uA at ff. A pair of long inverters
(L 0.5 um, reset pulse 718 ps at ss) gave 36.4 uA at ss, below the pump's
DC current, so the pulse was not made longer.

With the 0.6/0.3 um pair, ``signoff sim signoff/euclase.toml blocks`` at ss
and at ff on the working tree before 0f1fa93 (extracted cp_sampler): the ladder's slope
0.891 (ss) and 0.811 (ff) times the schematic cp's DC current; phase margin
52.9 and 51.14 degrees; bandwidth 1.852 to 2.845 MHz at ss and 1.39 to
1.768 MHz at ff. ``signoff sim`` of bench pumpdet then missed
pump_detector_offset at ss, 20.07 ps against its 20 ps (15.63 before; tt
2.59, ff -7.36): the pump's own UP-DN mismatch grows with the time both
currents flow. The 1.2/0.6 um pair, with a shorter pulse, was run next.

With the 1.2/0.6 um pair, on the same working tree: ``signoff sim signoff/euclase.toml pumpdet`` (schematic) gave
pump_detector_offset 1.54, 19.53 and -7.30 ps at tt, ss and ff, inside the
row with 0.47 ps to spare at ss. The detector's own zero (UP wider by 5 to
10 ps at zero error, pfd_dz) was then removed by sizing the dummy on fdb at
3/1.5 um in place of 4/2 um (UP and DN within 1.5 ps at zero error at every
corner), and pumpdet gave -6.58, 6.92 and -13.76 ps.
``signoff sim signoff/euclase.toml blocks --corner ss`` with the 1.2/0.6 um
pair and the old dummy (the dummy moves the detector's zero by about 8 ps
and not its slope): the ladder's slope 0.974 times the schematic cp's DC
current at code 6; phase margin 51.78 degrees, bandwidth 2.027 to 3.094 MHz,
with the tuning path's delay of 6.58 and 6.21 ns at N = 16 and 32.

The clean-clone run of ``.ci/run`` at 0f1fa93 (the 1.2/0.6 um pair, the
3/1.5 um dummy), alone on the machine:

=============================================== ============ ============ ============
figure                                          tt           ss           ff
=============================================== ============ ============ ============
ladder's slope over the DC current              0.921        0.982        0.797
phase_margin, least of every band and N         55.04 deg    51.69 deg    50.95 deg
bandwidth, every band and N                     1.709-2.399  2.044-3.117  1.370-1.740
jitter estimate (bench noise)                   10.68 ps     10.88 ps     10.17 ps
pump_detector_offset                            -6.58 ps     6.92 ps      -13.76 ps
lock phase, last 30 cycles                      30.15 ps     48.93 ps     not read
model_agreement                                 13.70 %      8.11 %       not read
relock_unaligned_us after 10 ms at 105 C        1.355        1.505        1.265
=============================================== ============ ============ ============

The slope is the ladder on the extracted cp_sampler. Phase margin and bandwidth
are the loop's equations (model) with that gain. The jitter is an estimate on
the schematic, and pump_detector_offset is read on the schematic. The lock phase
and model_agreement are read on the loop with the extracted cell. The relock is
the real-number model with the extracted cell's leakage. The relock at ff comes
from a ``signoff sim`` run.

At ff, bench loop's in-lock run stopped on a time step too small (KLU, an
HBT of cml_div4, 191 ns in), and bench standby's ladder found no operating
point at 105 C. By hand, the same in-lock deck ran through with Sparse and
with Gear, and the ladder's operating point was found at every corner with
``.options noopiter``; standby at ff with that option gave the ff column of
the last row (``signoff sim``). Bench loop at ff was not run again.

``signoff sim signoff/euclase.toml standby --corner tt --at temp=105`` at
8a4db73, the tree before the change, gave relock_unaligned_us 1.105 us.

Outcome
-------

Not kept. phase_margin and bandwidth_max were met at every corner, and the
jitter estimate did not move (bench noise closes its loop on the schematic
pump's DC current, so it counted neither the stretch's extra gain before nor
the lower slope after). But the lower gain slows the relock after standby:
relock_unaligned_us, the figure of the listed standby_relock miss, rose from
1.105 to 1.355 us at tt (23 %), and at ss and ff from 1.175 and 1.085 us
(bench standby at fb218c9 and ddd6dc5) to 1.505 and 1.265 us. A change that
worsens a listed miss's figure by over a tenth is left out, so the detector
and the benches are back as at 8a4db73.

By analysis, relock time went as about the gain's -0.4th power here
(1.811 to 0.982 at ss gave 28 %, against an ss figure from before the tuning
path's delay was modelled, so the power is rough), so a tenth allows the gain at ss to fall
to about 0.8 of 1.811, where the loop's equations give about 45.4 degrees
at ss (attempt 3's table): too narrow a window to be met at every corner by
a reset pulse alone. Not run.
