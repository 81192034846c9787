Phase margin, attempt 1: the ring's tail diodes at twice the current
=====================================================================

Change
------

The tuning path's delay at ss, band 30, 1.571 V (the band and voltage the
calibration picks for 3.2 GHz) is 6.2 ns, read as the area above the
normalised step of the ring's frequency after vctrl moves 20 mV each way
(benches/tunestep.py on the schematic ring with v2i, the bias and the ring's
loads). The node voltages of the same runs place it: v2i's diode nodes pd1
and pd2 lag by 2.1 to 2.3 ns, itb, the gate line of the three cross-pair
tails, by 5.4 ns, and the ring itself adds about 0.6 ns. itb is a 2 um
diode at about 30 uA driving 72 um of tail gate, so its node is slow.

The tails were mirrored 1:6 in place of 1:12, at twice the diode current:
in ring.spice MDA 16 um and MDB 4 um wide, with the source-switch replicas
MRA and MRB twice as wide; in v2i.spice the output mirrors MP3 and MP4 at
10.4 um and the fixed shares MP5 (49 um, four fingers) and MP6 (6.1 um),
so that ita and itb carry twice the current and the tails the same. The
netlists were edited by hand for the runs and not committed.

Results
-------

ss, band 30, 1.571 V, schematic, two step runs of 27 ns (161 and 164
CPU-seconds):

================================= ========== ==========
figure                            before     attempt 1
================================= ========== ==========
delay, vctrl to frequency         6.21 ns    5.37 ns
Kvco                              340 MHz/V  338 MHz/V
lag of pd1 / pd2                  2.1/2.3 ns 3.0/3.2 ns
phase_margin at ss, least of rows 40.6 deg   41.4 deg
================================= ========== ==========

The phase margin is model/loop.py over the 32 rows that bench blocks judged
at ss (``signoff sim signoff/euclase.toml blocks --corner ss`` at 27b9c97,
extracted cp_sampler), with the delay above taken for every row. The least
is band 24 at N = 28, locked at 1.999 V, trim 8.

Outcome
-------

Not kept. The itb node is faster, but the wider output mirrors load pd1 and
pd2, which then lag more, and the margin stays under 45 degrees. With the
gain of that row a delay of at most about 2 ns would hold 45 degrees.
