Jitter, attempt 2: low-gm fixed-share mirrors in v2i
====================================================

Change
------

After attempt 1, the same weighted .noise run (band 8, tt) gave 66.5 Hz/√Hz
at 1 MHz and 51.5 Hz/√Hz at 3 MHz. The ring's tail diodes xmdb and xmda then
carried 57 % and 54 % of that power. Of what was left in v2i, the fixed-share
mirror MP6 (into itb) was the largest part at 10 % and 15 %, with MP5 and MP4
next.

The fixed-share mirror (MP0, MP5, MP6) was given W/L of about 1 at
L = 4 um (MP0 4 um by 4 um, MP5 24.5 um by 4 um in two fingers, MP6 3.05 um by
4 um). This keeps the gate area of attempt 1 and halves gm at the same current,
so its channel noise falls by 3 dB and its flicker by four. The signal-path
mirrors (MP1 to MP4) stay at L = 2 um, because a larger Vsg on pd1 and pd2
would push MN3 and MN4 towards triode at vctrl 2.4 V. The gate filters of
attempt 1 stay.

Results
-------

The weighted .noise run fell by a further 11 % in power at 1 MHz and 13 % at
3 MHz. Bench noise by hand at tt (``--serial``), schematic, estimate:

============================ ================== ==================
figure                       attempt 1          attempt 2
============================ ================== ==================
jitter at 1.6 GHz            10.43 ps           10.14 ps
jitter at 3.2 GHz            10.20 ps           10.15 ps
ring tuning part (1.6/3.2)   8.05/8.01 ps       7.66/7.80 ps
ring tank nodes (1.6/3.2)    6.49/6.16 ps       6.49/6.33 ps
band 8 at vlo/vmid/vhi (GHz) 1.515/1.618/1.733  1.500/1.604/1.720
Kvco/N at 1.6 and 3.2 GHz    16.99/16.74 MHz/V  17.35/16.34 MHz/V
============================ ================== ==================

Against the v2i before attempt 1 (17.43 and 16.80 MHz/V), Kvco/N moved by
-0.5 % and -2.7 %. The DC sweep of v2i alone (tt) gives fb from 0.186 to
0.104 over vctrl 0.9 to 2.4 V, as before attempt 1, and a supply current of
188 to 190 uA (191 to 193 uA before). The band ends with the real loads
(vco_ends with bands 0, 15, 16 and 31 at 0.9 and 2.4 V) are given in the ring
and v2i design notes.

Outcome
-------

Kept as the base of attempt 3, which made the gate filters smaller. The runs above still used a frequency-point time
step without its 7 ps limit, which stopped a run at ff. With the limit back,
the bench gave 10.01 and 10.15 ps at tt, 11.49 and 7.76 ps at ss and 8.91 and
9.74 ps at ff (1.6 and 3.2 GHz). The row (8 ps, the worse of the two) is
missed at every corner. The 6 pF filters of this attempt were found later to
slow the wake from standby beyond the relock time (attempt 3).

Without any v2i noise at all, the estimate at
tt would still be near 9 ps: the tank nodes alone give 6.3 to 6.5 ps, and the
ring's tail diodes xmda and xmdb (inside the ring, fed by ita and itb) carry
more than half of the remaining tuning noise at every offset from 100 kHz to
3 MHz, mostly as flicker at low offsets. Their noise enters as a current at
ita and itb, so v2i cannot filter it without putting a pole into the tuning
path, which must stay well above the loop's bandwidth of about 2 MHz. A
design that meets the row needs larger and longer tail diodes (and matching
tails) in the ring and more swing or charge on the tank nodes.
