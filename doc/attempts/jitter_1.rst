Jitter, attempt 1: gate filters and longer mirrors in v2i
=========================================================

Change
------

The tuning currents carried most of the estimated jitter (70 % to 74 % of the
variance at tt). A .noise run of the ring with v2i at band 8, tt, with ita and
itb weighted by their measured sensitivities (5.28 and -21.56 MHz/uA) into one
frequency-noise output, gave 84.5 Hz/√Hz at 1 MHz. About 30 % of that power
came from the bias block's ib_v2i current, 15 % from MN0, MN2 and MP0, which
copy it into the fixed shares, 15 % from the output mirrors MP3 to MP6 and
36 % from the ring's own tail diodes (xmda, xmdb).

In cells/v2i.sch the gates of MN1 and MN2 were moved to a node ibf behind an
rppd of about 50 kOhm (0.5 um by 95 um) with a cap_cmim of about 6 pF
(63 um by 63 um) to vss, and the gates of MP5 and MP6 to a node pf0 behind the
same network to vdd. Both poles sit near 500 kHz. The gate nodes carry no DC
current, so the DC split is not changed by the filters. The PMOS mirrors
were made twice as wide and twice as long (MP0 to MP6 at L = 2 um, same W/L),
which cuts their flicker by four. A larger R with a smaller C was tried first
(150 kOhm, 2.1 pF) and gave less, because the resistor's own noise then
reached MP5 through its gm.

Results
-------

Bench noise by hand at tt (``--serial``), schematic, estimate:

============================ =================== ===================
figure                       before              attempt 1
============================ =================== ===================
jitter at 1.6 GHz            11.98 ps            10.43 ps
jitter at 3.2 GHz            12.40 ps            10.20 ps
ring tuning part (1.6/3.2)   9.98/10.64 ps       8.05/8.01 ps
ring tank nodes (1.6/3.2)    6.47/6.21 ps        6.49/6.16 ps
band 8 at vlo/vmid/vhi (GHz) 1.501/1.604/1.720   1.515/1.618/1.733
Kvco/N at 1.6 and 3.2 GHz    17.43/16.80 MHz/V   16.99/16.74 MHz/V
============================ =================== ===================

The "before" column is the bench with the old v2i and the same bench code.
The DC sweep of v2i alone (vctrl 0.9 to 2.4 V, tt) moved fb = itb/(ita+itb)
from 0.186-0.104 to 0.182-0.103, and v2i's supply current from 191-193 uA to
192-194 uA.

Outcome
-------

Kept as the base of attempt 2. The row (8 ps) is still missed. The filters
add a settling of about 0.3 us to v2i after ib comes back from standby. The
relock after standby was not simulated with this change.
