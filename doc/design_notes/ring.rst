ring and v2i
============

Design notes for cells/ring.sch (three-stage HBT CML ring, 5-bit cap bank) and cells/v2i.sch
(vctrl to the tuning currents ita, itb). Benches: benches/unit/vco_tb.sp (band x vctrl grid),
vco_ends.sp (bands 0 and 31 at the window's ends, for the corners), vco_kvco.sp (slope near
3.2 GHz), all three with the real loads (cml_div4, cml_buf, second cml2cmos); vco_gain.sp (stage gain at the slowest point), vco_v2i.sp (ita, itb over vctrl, DC),
vco_standby.sp (v2i fed and the ring stopped at its tails, as in standby).

Topology
--------
Each stage is a main pair (tail from ita) and a cross-coupled pair (tail from itb) on the same
rppd loads. v2i holds ita + itb constant, so the swing stays near 0.4 V differential while a
larger itb share (fb = itb/(ita+itb)) adds negative conductance and slows the stage; frequency
rises with vctrl because itb falls. v2i is a degenerated sg13_hv NMOS pair (vctrl against vref)
whose split, scaled by k, is added to fixed shares: ita = A + k I1, itb = B + k I2. fb runs about
0.18 (vctrl 0.9 V) to 0.10 (2.4 V). The bank is binary cap_cmim (unit about 26 fF) to sg13_hv
switches, on when the bit is 0, so band 0 is the lowest; a fixed cap_cmim (about 202 fF) on each
node sets band 31.

Failures on the way
-------------------
Frequency measure found nothing (vco_tb, tt)
  ``meas ... trig v(op,on)`` in .control does not take a difference; the whole first grid
  (30 points, 5 minutes) came back empty. Fix: a vector ``vd = v(op) - v(on)``, and ``tper`` set
  to 0 before each meas so a failed one shows as an infinite frequency, not a stale value.

Band 31 at 14.6 GHz (vco_tb, tt, band 31, vctrl 2.05 V)
  Bank alone with 25 fF of wire: an off bit leaves only its switch's drain junction in series,
  so the node carried well under 100 fF. Fix: a fixed cap_cmim of 11.7 um x 11.7 um on each node
  and a unit bank cap of 4.2 um x 4.2 um (ratio of band 0 to band 31 about 3.4 with the fine
  range), giving 4.29 GHz at band 31, 2.05 V.

Fine range too wide (vco_tb, tt, bands 0 and 31, vctrl 1.25 and 2.05 V)
  With k = 1.125 (output mirror 4.5 um on a 4 um diode) fb swung 0.23 to 0.09 and band 0 moved
  25 % over 0.8 V (about 45 % over the window; Kvco/N far above 17 MHz/V). Fix: k = 0.56, then
  k = 0.65 (2.6 um) after band 31 showed 13.3 % over the window at k = 0.56; fixed share B
  raised (3.05 um) to keep fb mid-range near 0.15.

Stage gain formula (vco_gain, ss/tt/ff)
  The cross pair's own gain fb dV/VT is 1.05 (ss) to 1.6 (ff) at vctrl 0.9 V, so A/(1 - g_b)
  is meaningless (the stage is regenerative, a latch overridden by the main pair). The bench
  now prints the main pair's gain and the ratio I_a/I_b instead.

Band 31 fell 3 % after the last wire loads (vco_ends, tt, band 31)
  Adding the 2 fF least-wire load on each bank node (cap to switch) moved band 31 at 2.4 V from
  4.42 to 4.29 GHz and left band 0 unchanged: with a bit off, that node's capacitance sits in
  series with the bank cap and adds to the ring node. Fix: fixed cap 11.7 um to 11.45 um square.

Real loads run faster than the stand-in (vco_ends, tt)
  With cml_div4, cml_buf and cml2cmos on op/on in place of 30 fF a side, the ring ran 1 to 2.4 %
  faster (band 31 at 2.4 V 4.41 to 4.52 GHz): the three inputs load less than 30 fF. That put
  the ff top near 5.6 GHz, above what cml_div4 is planned to count (about 5.4 GHz). Fix: fixed
  cap 11.45 um to 11.6 um square. The load cells were still changing; rerun when they settle.

Tuning-path noise in v2i
------------------------
Most of the estimated jitter came through ita and itb (bench noise). Two changes in v2i lower it
without moving its DC split.

* The gates of MN1 and MN2 sit on ibf, and those of MP5 and MP6 on pf0, each behind an rppd of
  about 50 kOhm with a cap_cmim of about 1.35 pF (poles near 2 MHz). The bias block's ib_v2i and
  the noise of MN0, MN2 and MP0 reach the ring filtered. Note that itb now settles to 0.1 % in
  about 1.3 us when ib returns from standby (22 ns without the filters).
* The fixed-share mirror (MP0, MP5, MP6) runs at W/L of about 1 and L = 4 um, and the signal
  mirrors (MP1 to MP4) at L = 2 um with their old W/L.

A weighted .noise of ita and itb (their measured Hz/A, band 8, tt) fell from 84.5 to 71.1 Hz/√Hz
at 1 MHz and from 72.4 to 51.0 Hz/√Hz at 3 MHz. The rest is now mostly the ring's tail diodes
xmdb and xmda. The attempts and the jitter they gave are recorded apart (jitter, attempts 1 to
3).

Filter resistor too large (ringnoise weighted, tt, band 8)
  With 150 kOhm and 2.1 pF the resistors' own noise reached MP5 and MP6 through their gm and
  added 14 % of the frequency noise at 100 kHz. Fix: 50 kOhm and 6 pF for the same pole.

Slow wake with 6 pF filters (v2i alone, ib stepped 0 to 20 uA, tt)
  The two filters in a row held itb 0.1 % off its final value until 4.75 us after the step,
  longer than the 3 us allowed for relock after standby. Fix: 1.35 pF (poles near 2 MHz), 1.28 us
  to 0.1 %, for 62.6 to 71.1 Hz/√Hz of weighted noise at 1 MHz.

vco_ends with bands 0, 15, 16 and 31 at vctrl 0.9 and 2.4 V, real loads, final v2i (run with
the 6 pF filters, which do not move the DC point):

====== =============== ================ ================= ============== ========
corner band 0 at 0.9 V band 31 at 2.4 V overlap 15 and 16 fine range     v2i
====== =============== ================ ================= ============== ========
tt     1.149 GHz       4.436 GHz        18.6 %            16.4 to 23.0 % 0.62 mW
ss     0.978 GHz       3.593 GHz        19.5 %            14.9 to 23.2 % 0.58 mW
ff     1.408 GHz       5.519 GHz        17.5 %            16.6 to 22.2 % 0.66 mW
====== =============== ================ ================= ============== ========

The fine range is the rise from 0.9 to 2.4 V over the frequency at 0.9 V, for bands 31 and 0.
The overlap is band 15 at 2.4 V over band 16 at 0.9 V. Band 31 at ss gave 14.8 % with the v2i
before these changes (3.134 to 3.598 GHz), and v2i drew 0.59 to 0.60 mW there.

What was run (final cells)
--------------------------
* vco_tb at tt (real loads): bands 0, 1, 15, 16, 23, 24, 30, 31 at vctrl 0.9, 1.25, 1.65, 2.05,
  2.4 V; 15 ns simulated and about 15 s CPU a point. Band 0 at 1.25 V 1.19 GHz, band 31 at
  2.05 V 4.31 GHz; steps 2.5-6.3 %; overlap 13.6-20 %; fine range 15.2 % (band 31) to 22.5 %.
* vco_ends at tt, ss, ff (real loads): f_low 1.149 / 0.981 / 1.405 GHz, f_high 4.440 / 3.599 /
  5.519 GHz; V_CE at most 1.00 V (ff). vco_kvco at tt: band 25, 3.22 GHz at 1.65 V, 540 MHz/V.
* vco_gain at ss, tt, ff and vco_standby at ss, tt were run before the last fixed-cap change
  (DC only, which it does not touch): main-pair gain 4.8 at ss, 105 C; standby 5.6 nA at ss.
* Not run: the crossings (slow-cold, fast-hot-low-supply), bands other than those above,
  Kvco at ss and ff, phase noise.
