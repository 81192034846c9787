ring and v2i
============

Design notes for cells/ring.sch (three-stage HBT CML ring, 5-bit cap bank) and cells/v2i.sch
(vctrl to the tuning currents ita, itb). Benches: benches/unit/vco_tb.sp (band x vctrl grid),
vco_ends.sp (bands 0 and 31 at the window's ends, for the corners), vco_kvco.sp (slope near
3.2 GHz), all three with the real loads (cml_div4, cml_buf, second cml2cmos); vco_gain.sp (stage gain at the slowest point), vco_v2i.sp (ita, itb over vctrl, DC),
vco_standby.sp (ib = 0).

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
