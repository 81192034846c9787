CML divider, CML-to-CMOS converter and clock buffer
===================================================

Notes on cml_div4, cml2cmos and cml_buf: each failure met on the way, its
cause and its fix, with the deck and corner that showed it. Decks are in
benches/unit/ and run by ``python3 benches/rundeck.py DECK --corner C``.

cml_div4
--------
* **Netlist refused (xschem exit 10).** The second stage's master latch took
  its data from nets named ``sq2``/``sqb2`` that nothing drove (the slave's
  outputs are the ports ``op``/``on``), so xschem flagged nets with inputs only
  and ``make build/netlist/cml_div4.spice`` stopped. Fix: the master of stage 2
  reads ``on``/``op``. A net with a single connection is now checked before
  each netlist.
* **Operating point fails at ff** (cml_div4_tb, ff: "timestep too small",
  trouble in the input emitter follower QE11, NaN on a thermal node). The
  VBIC self-heating nodes have nothing but their own thermal network; at
  -40 C the Newton iteration does not settle. Fix, in the benches only:
  ``.option rshunt=1e12`` (1 Tohm to ground on every node, no effect on the
  figures). gmin=1e-10 also works; rshunt was kept as the lighter touch.
* **Transient stops at an input edge** (cml_div4_tb, tt at 0.5 GHz and ss at
  every frequency: "timestep too small" in QE11/QE12 within the first 40 ps
  edge). ngspice's default maximum step is a fiftieth of the run, far longer
  than the 40 ps input edge; the VBIC charge model does not recover from the
  step it then rejects. Fix: the benches cap the step at 10 ps (a quarter of
  the edge), below Tin/50 at every frequency above 2 GHz anyway.
* **Oscillator decks stop at ff and 105 C** (the oscillator deck of benches
  vco and standby, ff at 105 C, 7 ps largest step: "timestep too small" at
  29 of 50 points of bands 0 to 20, none at bands 24 to 31). The instance
  that ngspice named changed from point to point (xc2c2.xqd, xdiv.xqe11,
  xbias.xq1, xring.xqa1p). Each stop came with ngspice's note that its
  temperature limiting had received a NaN, and the step fell to 1e-23 s
  without converging, so the named device only showed where the NaN was
  found. The cause was in the latches. With its clock transistor off, a
  track or hold pair had no path from its emitters (eam, ebm, eas, ebs) but
  junctions that were off, so the node followed the peak of the pair's bases
  like a peak detector. At 105 C it rose 0.2 to 0.3 V above its level when
  on, and the next clock edge pulled it back with the whole tail current into
  a few fF. In band 8 at 1.65 V, eam2 fell 0.2 V within one 7 ps step at
  4.22 ns, and the following step failed. The lower bands leave the pairs off
  for longer, so their nodes rise further. Fix: a 50 kohm rhigh across each
  clock transistor, from the pair's emitters to the tail, so about 16 uA
  keeps the off pair conducting and its emitters stay within about 0.1 V of
  their level when on. The current is taken from the tail, so the power does
  not change. All 50 points at ff and 105 C now run with the 7 ps step, and
  at tt, ss and ff (-40 C) the ring's periods in bands 0, 16 and 31 are those
  of the former cell to within 0.01 ps.
* **Transient stops at low input frequencies with ff devices**
  (cml_div4_tb at the fast_hot and ff_wcs crossings, ``make crossings``:
  "timestep too small" at 0.5, 1 and 2 GHz with the step capped at 10 ps).
  Fix, in the bench: the step is capped at 2 ps at every input frequency. The
  deck then divides by 4 at all nine inputs at the crossings, at 70 to 100
  CPU-seconds a crossing in place of 20 to 30. This was seen on the cell
  before the keep-alive resistors above. With them, hand runs at fast_hot and
  ff_wcs divide by 4 at all nine inputs with the 10 ps cap as well (43 to 47
  CPU-seconds), so the cap can go back to 10 ps once that cell is in.

cml2cmos
--------
The HBT pre-amplifier runs on vdd. Emitter followers (0.1 mA each) are
followed by a 0.32 V resistive level shift, bypassed by a cap_cmim, and a pair
with a 0.5 mA tail whose 1.5 kohm loads hang from a diode-connected npn13G2
(QD), so each side swings 0.76 V. Because the load top sits one VBE under vdd,
the off transistor's V_CE is about VBE plus the level shift at every corner
instead of tracking vdd and temperature. The ib mirror gates are fed through
50 kohm (RG), so the tails ramp over about 15 ns when ib comes and goes.

Each side is coupled through about 100 fF into an sg13_lv inverter (INV1)
whose gate is biased through 50 kohm from fp or fn, both tied through
50 kohm to vrep, the trip point of a quarter-size replica of INV1. INV2 and
INV3 follow on the clkcmos side. The other side stops after INV2 and only
gives the pre-amplifier and INV1 equal loads.

A duty loop holds clkcmos at 50 %. out is low-passed (25 kohm, 55 fF) and
compared with vddl/2 in a small lv amplifier with a 1 uA tail from ib, whose
output current moves fp by up to 50 mV. CFP (0.8 pF) behind RZ (12.5 kohm)
gives the loop a pole at 3 MHz and a zero at 16 MHz. The loop settles within
about 30 ns of the first edge. Over the first periods the duty is 51-53 % at
every corner, but at ss the loop's first swing takes it to 44 % near 10 ns
(hand run of the same circuit, 3 ns windows), so duty is read after 30 ns.

In standby ib stops, en_b rises and MGS takes the mirror gates to vss, so the
pre-amplifier and the duty amplifier are off. The replica stays on, so the
gates stay near the trip point, and the coupled kicks at standby entry and
wake have about 0.5 V of room to either rail. The cost is a standby current
from vddl of 33 uA (ss) to 170 uA (ff), because the inverters then sit near
their trip points.

Results, cml2cmos_tb (schematic, ring-like CML at 3.2 GHz, clkcmos loaded by
20 fF and two clock-tree buffers the size of sg13g2_buf_8, real bias with sb
for standby):

======================================= ============ ============ ============
figure                                  tt           ss           ff
======================================= ============ ============ ============
duty, 8 periods from 2 ns (%)           51.3         52.7         51.3
duty, 8 periods from 30 ns (%)          48.9         48.1         49.4
rise 20-80 % (ps)                       30.6         43.9         23.2
fall 80-20 % (ps)                       28.2         40.2         21.5
power, vdd and vddl (mW)                2.79         2.83         2.83
largest V_CE, running and standby (V)   1.21         1.23         1.21
INV1 gates through standby and wake (V) 0.30 to 0.89 0.18 to 0.91 0.41 to 0.87
largest gate to drain across INV1 (V)   0.88         0.95         0.84
standby current from vddl (uA)          76           33           169
duty 100 ns after wake (%)              48.9         47.7         49.5
======================================= ============ ============ ============

Failures met:

* **Duty 29 % at ss, 3.2 GHz** (the former cml2cmos_tb, ss). The former cell
  (pre-amplifier into self-biased inverters, no common tail) left a high time
  of 66-91 ps. INV1's bias came from a 20 ns low-pass of its own output and
  kept moving long after start, and the single-ended chain had no
  correction. Fix: the cell above.
* **The ring's swing is smaller than the benches assumed** (the oscillator
  deck at tt, band 26, 1.65 V, 3.37 GHz). The ring gives 0.21 V a side
  (0.42 V p-p differential, 66 ps 20-80 %) at vdd - 0.19 V, against the
  350 mV a side of the former unit benches. The benches of cml2cmos, cml_buf
  and the divider chain now drive with one HBT stage on the ring's loads and
  node capacitance (0.40 V p-p differential, 57 ps).
* **An lv differential stage with its own tail had no headroom at 1.14 V**
  (hand runs, tt and ss). With the tail, the pair and 0.6 V of output swing
  stacked on vddl, the tail sat at 0.1-0.2 V in triode and the outputs swung
  0.39 V instead of 0.6 V, too little to switch the next inverter. Dropped
  for the replica-biased inverters and the duty loop.
* **Cross-coupled keepers latched** (hand runs, tt and ss). Between bp and bn
  they held the chains against INV2, and between out and its complement they
  did not improve the duty but kept out stuck for 80 ns after wake. Both were
  removed, and the complementary chain was cut after INV2.
* **The duty loop rang at ss** (hand runs, ss, 40 ns). With a 5 uA tail it
  oscillated at about 40 MHz between 38 % and 64 %, because the chain at ss is
  slow enough that a few millivolts at fp move the duty by percent. Fix: the
  tail cut to 1 uA and RZ added in series with CFP. The first 15 ns now stay
  within 44-54 % at ss.
* **Footer on INV1 for standby current** (hand run, ss). It slowed INV1 enough
  that the start at ss swung 41-65 % before the loop caught it. Dropped.
* **Standby pull-down of fp** (hand runs, tt and ss). Pulling fp below the
  trip point in standby left CFP 80 mV off at wake, and clkcmos started only
  100 ns after wake. Dropped.
* **Transient stops at wake with a 100 ps sb edge** (cml2cmos_tb, tt:
  "timestep too small", vddl branch of the cell, at the wake edge, with trap
  and with gear). The bench drives sb through 1 kohm with 1 ns edges, as a
  logic output on a long wire would.
* **clkcmos does not follow 3.2 GHz at slow_cold** (cml2cmos_tb at the
  slow_cold crossing, ss, -40 C, 3.135 / 1.14 V, ``make crossings``; not
  fixed). Over 30-40 ns out toggles only now and then, and the duty reads
  come back meaningless. In hand runs of the same deck the pre-amplifier
  gives 0.42 V p-p at xp with the bias's 14.98 uA and 0.54 V with ib topped up
  to 20 uA. INV1's gate swings 0.39 and 0.50 V p-p around its trip point
  (0.58 V, held there by the duty loop), and INV1's output only 0.53 and
  0.69 V p-p of 1.14 V, so the chain loses edges with either current. The
  lv inverters at ss and -40 C on 1.14 V are too slow for a gate swing this
  small. A larger coupled swing, a faster INV1 or a pre-amplifier whose
  swing does not follow ib would be needed.

cml_buf
-------
* **Output pair V_CE at 1.51 V** (cml_buf_tb, tt, the off transistor): with
  emitter followers in front, the pair's emitters sit two VBE under the
  input, and a load resistor straight to vdd leaves the off collector at vdd.
  Fix: the loads hang from a common resistor. 380 ohm (0.6 V) gave 1.37 V at
  tt but 1.56 V at ff (cml_buf_tb, ff); 480 ohm (0.77 V) gives 1.22 V tt,
  0.99 V ss, 1.44 V ff. The output common mode is vdd - 0.91 V at tt.
* **Swing at ff 302 mV** (cml_buf_tb, ff, 3.2 GHz), on the 300 mV limit: the
  rppd is low at ff. Fix: loads 250 to 280 ohm; 332 mV at ff, 389 mV at tt.
  At ss (105 C) the on transistor's base-collector junction is forward by
  about 0.45 V at the peaks (low VBE hot, 0.44 V swing); the swing is still
  440 mV, but the margin is thin.
* **V_CE read from ideal drivers** (cml_buf_tb, ff). The 1.44 V above came from
  input sources of 350 mV a side and bounded the collectors by the load top.
  Driven by the ring-like stage and read at each collector, the output pair
  reaches 1.32 V at ff (1.14 V tt, 0.93 V ss) and the followers 1.03 V, so
  no change was needed. The far-end swing at 3.2 GHz is 370 mV at tt, 396 mV
  at ss and 324 mV at ff.
* **Swing 266 mV at slow_cold** (cml_buf_tb at the slow_cold crossing, ib
  set to the bias's 14.98 uA, ``make crossings``; not fixed). The tail follows
  ib, and the bias gives 25 % less than 20 uA at ss, wcs passives and -40 C
  (bias notes). With an ideal 20 uA the former run at the same crossing gave
  374 mV. The swing needs a tail that does not follow the bias's spread, or
  more margin above 300 mV at 20 uA.

Divider chain at its top clock
------------------------------
At ff the ring reaches about 5.5 GHz, so dclk from cml_div4 and the first
cml2cmos reaches 1.38 GHz. tspc_div_ff drives that chain from the ring-like
stage at 5.52 and 5.8 GHz and loads dclk with two dividers at M = 4 and
M = 8. At ff and at ss, both count exactly 4 and 8 dclk cycles at 1.38 and
1.45 GHz.

* **M = 8 ran in a 3-3-2 cycle** (hand run at ss, ring-like stage at 1.0 GHz,
  dclk 250 MHz, hold released after one dclk edge). The shift counter does not
  correct itself, so a register that is not flushed can stay in a wrong cycle
  until the next hold. With hold covering at least four dclk edges the same
  run counts 4 and 8, and dclk keeps 49.8 % duty at 250 MHz. The logic holds
  tspc_div for 0.2 us at every wake, which covers this.

What was run
------------
Schematic with the cells' wire loads, by benches/rundeck.py:

* cml_div4_tb at tt, ss, ff (ideal ib of 20 uA, CML sources of 350 mV a side
  with 40 ps edges through 50 ohm): divides by 4 from 0.5 to 10 GHz at every
  corner (the ends of the sweep, not limits found); 10.5 mW tt, 10.6 ss,
  10.2 ff; V_CE at most 1.24 V (ff); input 1.9-2.2 fF a side. Not rerun with
  the ring-like stage.
* cml2cmos_tb at tt, ss, ff: the table above. 190, 176 and 224 CPU-seconds.
* The oscillator deck at tt (band 25, vctrl 1.65 V, 3.22 GHz, one point run
  for 40 ns, clkcmos on 20 fF): clkcmos duty 49.6 % from 2 ns and 48.8 %
  after 30 ns, rise 25.8 ps, fall 23.8 ps. The ring's frequency there is as
  before the change (3.22 GHz), so the new input loads the ring as the old one
  did. 72 CPU-seconds. With the former cell the same deck showed no full
  clkcmos swing in its first 4.4 ns.
* cml_buf_tb at tt, ss, ff, driven by the ring-like stage: 370 mV a side at
  the far end of 200 um + 100 fF at 3.2 GHz (tt), 396 mV (ss), 324 mV (ff);
  7.2-7.5 mW; V_CE at most 1.32 V (ff). About 2 CPU-seconds a corner.
* tspc_div_ff at ff and ss: counts above. 125 and 91 CPU-seconds.
* tspc_div_fmax at ff (clock from a 50 ohm source): M = 4 and 5 exact from
  1.35 to 2.4 GHz. 112 CPU-seconds.

With the keep-alive in cml_div4:

* cml_div4_tb at tt: divides by 4 from 0.5 to 10 GHz, 10.5 mW, 0.31 to
  0.35 V swing at op, V_CE at most 1.14 V. 83 CPU-seconds. The same deck with
  its former largest step of 10 ps, ff devices at 105 C: the former cell
  stopped at 0.5, 1 and 2 GHz, the new one divides by 4 at every frequency
  (24 and 36 CPU-seconds). At ff (-40 C) both ran.
* The oscillator deck (by hand through oscbench.measure_bands, 7 ps largest
  step) at ff and 105 C, bands 0, 1, 4, 8, 12, 16, 20, 24, 28 and 31 at
  0.9 V, vlo, vmid, vhi (1.292, 1.706 and 2.121 V there) and 2.4 V: 29 of the
  50 points stopped with the former cell and none with the new one. Band 0
  runs from 1.445 to 1.768 GHz, band 8 from 1.834 to 2.276 GHz and band 31
  from 4.495 to 5.135 GHz. 375 CPU-seconds (7.5 a point) with a nodeset and
  the former reading, 454 (9.1 a point) as oscbench runs now, without one.
* The same deck at tt, bands 0, 16 and 31 at the five control voltages, with
  the former and the new cell: no period read moved by more than 0.01 ps, and
  band 31 reads 0.002 % higher. 111 CPU-seconds with either cell. With the
  reading of the time, band 0 at 2.4 V and band 16 at 2.05 V came out 0.06 %
  and 0.05 % lower, because that reading counted the kick's zero crossing at
  t = 0 whenever the operating point left op - on a few picovolts below zero,
  which moved its window by one period while the tails still settled.
  Without that crossing, as oscbench reads now, the cells agree to 0.005 %.
  The same comparison at ss (105 C) and ff (-40 C) gives at most 0.003 % and
  0.005 %, and no period moved by more than 0.01 ps.
* Bench standby at ff and 105 C (signoff sim, schematic, oscbench as it
  reads now): it finishes with leak_pa 8.457 and relock_schematic_us 1.465,
  with bands 0, 8, 13, 16 and 20 held for M = 4 to 8 after 16 bands searched
  at vmid. 397 CPU-seconds.

Not run: mismatch (the duty loop's range is 50 mV at fp), supply noise, the
divider's self-oscillation with no input, the crossings of the corners, and
any layout.
