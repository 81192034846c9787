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

Not run: mismatch (the duty loop's range is 50 mV at fp), supply noise, the
divider's self-oscillation with no input, the crossings of the corners, and
any layout.
