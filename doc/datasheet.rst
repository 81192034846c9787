euclase-fabric: datasheet
=========================

A 1.6 to 3.2 GHz integer-N clock synthesizer on IHP SG13G2: 100 MHz in, N = 4M
with M = 4..8, a differential CML clock and a CMOS copy out, with the ping-pong
sampled loop filter. Every analog block is a schematic of kit devices with
estimated wire loads; nothing is drawn yet. The logic (rtl/, doc/logic.rst)
calibrates the band and the pump, declares lock and runs standby; the
real-number model (model/, doc/model.rst) wraps it for cold start, standby and
the comparison with the transistors. Every figure names the run that made it
and whether it comes from the model, the schematic or an extracted layout.
Figures of the sign-off configuration are in the README's table (signoff run of
signoff/euclase.toml); those below are the blocks' own benches, run by hand.

Supplies and conditions
-----------------------
vdd 3.3 V, vddl 1.2 V, each within 5 %; -40 to 105 C. Corners (locked): tt
(3.3 V, 1.2 V, 27 C), ss (wcs passives and HBT, 3.135 V, 1.14 V, 105 C), ff
(bcs, 3.465 V, 1.26 V, -40 C).

Ports of the synthesizer (spice/pll_core.spice)
-----------------------------------------------
Inputs: refin (100 MHz, 0 to vddl), and from the logic rst, b4..b0 (band),
t3..t0 (pump trim), s2..s0 (M - 4), hold, m1 m0 (mode), ps1 ps0 (preset), sb
(standby). Outputs: clkp clkn (CML), clkcmos, and to the logic ref, fdiv, late.
Every block's ports and levels: doc/blocks.rst.

Blocks at the typical corner (schematic, unit benches in benches/unit/)
-------------------------------------------------------------------------
.. list-table::
   :header-rows: 1

   * - block
     - figure (tt unless named)
     - bench
   * - bias
     - ib 20.1 uA a branch (20.0 +- 0.5 % over 0.4-1.6 V); vlo, vmid, vhi 1.249,
       1.649, 2.049 V (ss 1.241, 1.639, 2.029; ff 1.283, 1.694, 2.105); 0.76 mW
     - bias_dc, bias_preset
   * - pfd
     - reset pulse 246 ps (ss 339, ff 181); late flag clear at 0.9 ns and set
       at 1.0 ns, either sign (ss 1.2 and 1.3, ff 0.7 and 0.8), from an rppd
       and cap_cmim delay line; 63 uW
     - pfd_late, pumpmeas (late scan, before the flag's cases moved into
       bench blocks)
   * - cp
     - Icp 23.6 to 97.0 uA over codes 0-15, 8.9-10.3 % a step; within 3.4 %
       over out 0.6-2.7 V (tt); net charge of equal 250 ps pulses at 0.9,
       1.65, 2.4 V: +0.09, -0.24, +0.34 fC (ss +0.53, +0.34, +0.86; ff -0.13,
       -0.55, -0.09); worst static offset Q0/Icp over the window 7.5 ps (ss
       13.1, ff 11.6); with the pfd driving it, no dead zone for errors of
       +-5 to +-50 ps; 1.03 mW in lock
     - cp_dc, cp_tran, pumpmeas
   * - sampler, nonoverlap
     - swap 1.4-1.6 ns after ref's falling edge; gap 250 ps (ss 346, ff 188);
       CsA = CsB 659 fF (ss 719, ff 600), share switch 622 Ohm (ss 1029, ff
       386) measured on the cell; standby leakage into the held filter at
       105 C over vlo-vhi at most 5.9 pA (ss 5.1, ff 8.5); 0.69 mW
     - nov_modes, samp_pingpong, leakmeas
   * - lpf
     - R 13.7 kOhm, C1 30.0 pF, C2 0.71 pF (bench blocks' AC run, tt)
     - blocks
   * - ring, v2i
     - bands 0-31 at tt: 1.15 GHz (band 0, 0.9 V) to 4.44 GHz (band 31,
       2.4 V); fine range 15-23 %; Kvco/N at N = 32 about 16-17 MHz/V; ring
       19 mW, v2i 0.63 mW
     - vco (sign-off bench), vco_tb
   * - cml_div4
     - divides by 4 from 0.5 to 10 GHz at tt, ss, ff; 10.5 mW
     - cml_div4_tb
   * - cml2cmos
     - duty 48.9 % at 3.2 GHz after 30 ns (ss 48.1, ff 49.4) into 20 fF and
       two clock-tree buffers; rise 31 ps (ss 44, ff 23), 20-80 %; V_CE at
       most 1.23 V; 2.8 mW; standby 33-169 uA from vddl
     - cml2cmos_tb
   * - tspc_div
     - M = 4..8 exact at 1.35 GHz at tt, ss, ff; M = 4 and 8 exact at 1.38
       and 1.45 GHz from cml_div4 and cml2cmos at ff and ss; release to first
       edge 342 ps after the clock edge; 0.3 mW
     - tspc_div_m, tspc_div_ff
   * - cml_buf
     - 370 mV a side at 3.2 GHz into 200 um of wire and 100 fF (ss 396, ff
       324) with ring-like drive; V_CE at most 1.32 V (ff); 7.4 mW
     - cml_buf_tb

The loop (bench loop of the sign-off run, schematic)
-----------------------------------------------------
At 3.2 GHz (N = 32), from preset codes with the feedback 1 ns late; ring and
dividers in the phase domain fitted to the transistor ring at the corner:

========  =====  ==========  ============  ==============  ===========  ==========
corner    band   trim (uA)   lock (ps)     spur 100 MHz    power (mW)   count, sign
========  =====  ==========  ============  ==============  ===========  ==========
tt        25     5 (37.7)    7.8           -70.2 dBc       46.97        0, 1
ss        29     9 (58.2)    66.3          -70.5 dBc       48.89        0, 1
ff        21     4 (33.9)    25.4          -65.0 dBc       47.56        0, 1
========  =====  ==========  ============  ==============  ===========  ==========

Lock is the largest offset between the detector's inputs (refin as it arrives,
fdiv) over the last 30 of 230 cycles. At ss that offset is mostly static, about
-55 ps (feedback early): a net charge of about 3 fC a cycle at 58 uA. Power and
the count and sign come from ten reference cycles with every block on
transistors, started in lock with the feedback 0.5 ns late. None of these is
an extracted-layout figure, and no random jitter or phase noise is given yet.

Not built yet
-------------
The logic, the real-number model, the layout of cp_sampler, the jitter and
spur benches and the standby bench: signoff/pending lists each, with what its
rows wait for.
