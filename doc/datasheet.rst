euclase-fabric: datasheet
=========================

A 1.6 to 3.2 GHz integer-N clock synthesizer on IHP SG13G2: 100 MHz in, N = 4M
with M = 4..8, a differential CML clock and a CMOS copy out, with the ping-pong
sampled loop filter. Every analog block is a schematic of kit devices with
estimated wire loads. cp_sampler (pump, sampler and phase generator) is also
drawn, DRC clean and LVS matched, and the benches of the loop, the sampler and
standby simulate its extraction in place of its three schematics. The logic (rtl/, doc/logic.rst)
calibrates the band and the pump, declares lock and runs standby; the
real-number model (model/, doc/model.rst) wraps it for cold start, standby and
the comparison with the transistors. Every figure names the run that made it
and whether it comes from the model, the schematic or an extracted layout.
Figures of the sign-off configuration are in the README's table (the
clean-clone signoff run of signoff/euclase.toml at 6abd708); those below are
the blocks' own benches, run by hand, unless they name that run.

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
     - swap 1.32-1.50 ns after ref's falling edge (nov_modes.sp by hand at
       tt, schematic, without the mode flip-flops; ss and ff not run again);
       gap 250 ps (ss 346, ff 188);
       CsA = CsB 659 fF (ss 719, ff 600), share switch 622 Ohm (ss 1029, ff
       386) measured on the cell; standby leakage into the held filter at
       105 C over vlo-vhi at most 5.9 pA (ss 5.1, ff 16.2; bench standby at
       6abd708); 0.65 mW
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
At 3.2 GHz (N = 32) the settling run starts from preset codes and vmid with the
ring and dividers in the phase domain, fitted to the transistor ring at the
corner, and the pfd, cp_sampler, lpf, v2i and bias on transistors. The logic
(rtl/) runs in the same simulation through ngspice's d_cosim: it holds the
detector, releases the divider, acquires in transparent mode, declares lock and
hands over to ping-pong. Once settled the feedback steps 500 ps later, and the
real-number model makes the same step with the blocks measured in the same
bench. Ten reference cycles with every block on transistors, started in lock,
give the count, the sign of the correction and the power. In the sign-off run
at 6abd708 (schematic) the loop held within 37.9, 53.0 and 33.7 ps over its
last 30 cycles at tt, ss and ff, the handover moved vctrl by at most 0.77 mV,
the model followed the 500 ps step within 6.3 to 10.5 % of the step, the ten
cycles counted exactly 320 ring cycles with a correction of the right sign,
and the synthesizer drew 45.6 mW at tt (47.4 mW at ss, 46.2 mW at ff).

Logic, model and standby
------------------------
The logic's ports, registers and sequences are in doc/logic.rst, and the
model's equations and parameters in doc/model.rst. Cold start (band search,
pump trim and acquisition) takes 17.4 us at tt and 19.0 us at ss and ff,
worst over M = 4..8 (model, blocks measured by bench blocks at each corner,
sign-off run at 6abd708). After 10 ms of standby at 105 C with the
schematic's leakage (5.9, 5.1 and 16.2 pA at tt, ss and ff) the loop is back
within 100 ppm in 1.53, 1.61 and 1.47 us (model, bench standby in the same
run, with the ring then taken to start on frequency 2 ns after sb fell; the
measured wake below replaces that); the specification reads this row with the extracted cell's leakage,
which comes with the layout. The band kept from one temperature extreme to
the other still locks inside the control window in all 30 cases of make
drift, with 0.13 V left at worst (doc/runs/drift.rst).

In standby the bias and v2i stay on, so the tuning path keeps every filter
charged, and the ring stops at the sources of its tails.

=============================================== ========= ========= =========
at 105 C (bench standby, schematic)             tt        ss        ff
=============================================== ========= ========= =========
standby power of bias, v2i and stopped ring     1.94 mW   1.58 mW   2.41 mW
ring's tails within 100 ppm after sb falls      29 ns     32 ns     27 ns
ring's error at the release (20 cycles)         2.2 ppm   2.8 ppm   1.7 ppm
largest move of a filtered reference by then    7.0 uV    7.7 uV    6.1 uV
relock after 10 ms of standby (model)           1.52 us   1.52 us   1.46 us
=============================================== ========= ========= =========

The standby power is drawn from vdd almost entirely (at tt 351 uA for the
bias and 237 uA for v2i, 1.8 nA for the ring, 7 nA from vddl). The figures
are from bench standby run by hand (``signoff sim signoff/euclase.toml
standby --corner C``) at tt at 8f58f94 and at ss and ff at 8a40871, which
turn the tails' currents into frequency by the ring's own sensitivities at
the held band of M = 4; the relock is the model's with that wake and the
schematic's leakage (5.9, 16.3 and 8.5 pA). The whole wake on transistors (bias,
v2i, the ring with its loads and dividers, ``make wake``,
doc/runs/wake.rst) puts the ring within 3 ppm of this estimate at the
release at every corner, at 16 to 19 CPU-minutes a corner.

Jitter and spurs
----------------
Integrated jitter from 100 kHz to 50 MHz is an estimate from the ring's impulse
sensitivity (charge kicks in one transient) and .noise of ring, v2i, pump and
filter, closed through model/loop.py: 10.78 ps at tt, 12.11 ps at ss and
10.13 ps at ff (bench noise in the sign-off run at 6abd708, schematic), over
the 8 ps row after three recorded attempts (doc/attempts/). The ring's tank
nodes alone give 6.3-6.5 ps at tt. The 50 MHz spur, from the sampler bench's
five mismatch samples a corner scaled by the ring's gain at the 3.2 GHz band,
was -59.38, -65.93 and -59.27 dBc at worst at tt, ss and ff in the same run;
the 100 MHz spur of the settling run was -69 to -74 dBc (schematic pump and
sampler). The row reads that spur from a run of the whole synthesizer on
transistors started in lock from the settling run's end, over ten whole
reference periods after eight: -76.83, -76.82 and -64.95 dBc at tt, ss and
ff, against a floor of the reading on the free ring of -82.16, -91.68 and
-84.62 dBc (``signoff sim`` of bench loop with the code of a881b09, extracted
cp_sampler). These figures are not settled within 1 dB: the step check fails
(spur_step, pending), and halving the largest step moved them by up to 8 dB. The ten cycles that start 500 ps late, which the lock rows read,
give -51.03, -46.68 and -45.92 dBc in the same runs while the pump corrects
that error in every cycle.

.. image:: img/phase_noise_tt.png
   :alt: phase noise by source at tt, drawn by benches/plot_noise.py from the
         tt run of bench noise (a generated file)

Layout of cp_sampler
--------------------
cp_sampler is drawn in Magic by layout/cp_sampler.tcl from the kit's device
generators, folded into three row pairs whose columns, channel tracks and
links are written out as tables in the script (doc/design_notes/layout.rst).
DRC (the kit's KLayout deck) and LVS pass in signoff/cp_sampler.toml, and its
run at db2f656 ends SIGNOFF PASS. The wiring figures below come from the
extraction of its run at 5fe66dc and the leakage from the run at db2f656
(extracted layout); the layout script drew the same cell in both.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - size (area, reported and not bound)
     - 304.0 x 166.9 um (50,728 um2, read from the GDS of ddd6dc5's layout script)
   * - wiring capacitance, whole cell (Magic, capacitance only)
     - 2.43 pF
   * - wiring on out, vctrl, c1n
     - 46.8, 48.3, 13.6 fF
   * - wiring on csa, csb
     - 38.8, 39.2 fF
   * - wiring on pma, pmab, pmb, pmbb
     - 34.2, 45.0, 36.5, 48.6 fF
   * - wiring on sha, shab, shb, shbb
     - 34.9, 48.2, 32.8, 44.5 fF
   * - wiring on the pump's switch gates gup_o, gup_d, gdn_o, gdn_d
     - 21.8, 20.3, 14.6, 15.5 fF
   * - standby leakage into the held filter at 105 C, worst of vlo, vmid, vhi
     - 5.15 pA (tt), 4.39 pA (ss), 7.07 pA (ff)

The leakage is bench leak: the extracted cell alone in standby, fed from
{vdd} and {vddl}, ib through 120 kOhm and the presets from sources through
1 kOhm, the filter's nodes forced and read at DC.

The wiring figures above are from the cell before its phase lines were
shielded (5fe66dc); the top channel has since grown from 32 to 41 tracks,
with vss between the eight phase lines (doc/design_notes/layout.rst).

The table sets the extracted cell beside its schematics in the benches of
signoff/euclase.toml. The extracted figures at tt and ff are from the
clean-clone run at ddd6dc5, the sampler's at ss too, and those of benches
loop and standby at ss from ``signoff sim signoff/euclase.toml blocks loop
standby --corner ss`` at fb218c9, since in the clean-clone run they stopped
in the pump's ladder. The schematic figures are from the clean-clone run at
78a098b, before the phase generator was resized, and were not rerun. The
rest of the synthesizer is the schematic in both.

.. list-table::
   :header-rows: 1

   * - figure (bench)
     - limit
     - extracted tt / ss / ff
     - schematic tt / ss / ff
   * - spur_ref, 100 MHz spur of ten whole periods of a run started in lock (loop)
     - -35 dBc
     - -76.25 / -87.31 / -65.11, not settled within 1 dB: the step check fails
       (spur_step, pending), and halving the step moved the reading by up to
       8 dB
     - not run (the late-start ten cycles: -44.29 / -45.83 / -41.33)
   * - spur_half, 50 MHz spur, worst of five mismatch samples (sampler)
     - -35 dBc
     - -58.93 / -63.54 / -58.08
     - -68.88 / -66.91 / -59.45
   * - standby leakage into the held filter at 105 C (standby)
     - 100 pA
     - 4.78 / 4.11 / 6.31
     - 5.86 / 5.06 / 8.46
   * - relock after 10 ms at 105 C, divider not realigned (standby)
     - 3 us
     - 1.125 / 1.175 / 1.085
     - 1.425 / 1.515 / 1.335
   * - lock phase, last 30 cycles of the settling run (loop)
     - 100 ps
     - 8.31 / 23.04 / 33.91
     - 46.95 / 53.33 / 55.49
   * - model_agreement, 500 ps step (loop)
     - 20 %
     - 11.34 / 10.24 / 15.51
     - 5.86 / 11.64 / 5.04
   * - handover step of vctrl (loop)
     - 20 mV
     - 3.70 / 3.53 / 3.40
     - 0.22 / 2.09 / 0.19
   * - power at 3.2 GHz (loop)
     - 65 mW
     - 46.60 / 48.38 / 47.30
     - 45.48 / 47.38 / 46.05

The loop's gain is read on the drawn cell: the real detector drives the
extracted cp_sampler in bench blocks, loop and standby with fdiv 0 to 500 ps
late and early, and the slope within 50 ps, 1.413, 1.811 and 1.035 times
the schematic cp's DC current at tt, ss and ff, scales every code's current
in the loop's equations and the model (doc/model.rst). At ss that gain puts
the bandwidth of the fastest band over its 4 MHz row, since the trim aims at
the schematic pump's current. make cellcheck at ss on the cell with the
resized phase generator ends the swap 2.02 ns before the next UP (0.81 ns
before), with charge ratios of 1.416 and 1.253 to the schematic for 100 and
500 ps errors (by hand at 0622084).

The tuning path does not move the ring's frequency at once. After a 20 mV
step of vctrl either way, on the schematic ring with v2i, the bias and the
ring's loads, the frequency follows with a delay (the area above the
normalised step) of 5.36 to 5.66 ns at tt, 6.21 to 6.58 ns at ss and 4.69 to
4.89 ns at ff, at the band that the calibration picks for each N at its lock
voltage (bench blocks in the clean-clone run at d59ca17). The delay lies in
v2i's diode nodes and in the ring's tail gate lines. The loop's equations and
the real-number model take it as two equal poles. With it the phase margin
is 51.46 degrees at tt and 53.44 at ff at worst over every band and N (bench
blocks in the same run) and 40.21 degrees at ss (``signoff sim`` of bench
blocks at ss at 9d4c33a, since blocks at ss ran past its time-out in the run
at d59ca17), so the row is missed at ss
(signoff/pending, phase_margin, after four recorded attempts). The bench now
measures the delay at N = 16 and 32 only.

.. image:: img/cp_sampler_layout.png
   :alt: cp_sampler as drawn, drawn by layout/plot.py from build/layout/cp_sampler.gds
         (a generated file)

Not built yet
-------------
The logic through the kit's OpenROAD flow: signoff/pending lists it, with what
its rows wait for.
