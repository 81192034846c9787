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
The design: an HBT pre-amplifier on vdd (emitter followers, a pair with
1 kohm loads), then each side AC-coupled (cap_cmim, 25 fF) into an sg13_lv
inverter self-biased at its trip point through a 20 ns low-pass from its own
output, then two more inverters. The lv gates see only 0..vddl; the caps take
the 1.8 V between the pre-amplifier's level and the gates.

* **Too slow, first cut** (cml2cmos_tb, tt): the ring's swing coupled
  straight in (0.31 V p-p at the gate), INV1 (1u/2u) held at trip by a
  replica, driving a 2u/4u INV2: 365 ps at 1.35 GHz, duty 40 %, no output at
  3.2 GHz. Cause: at vddl = 1.2 V an inverter at its trip point has both
  devices barely above threshold; with 0.15 V of drive its net output current
  is about 40 uA. A fan-out-of-4 inverter alone takes 46-50 ps in this kit
  (measured, tt). A series header on INV1 (for standby) cut its pull-up
  further. Fix: headers off INV1, INV2 the size of INV1, and the HBT
  pre-amplifier (gate swing 0.43 V p-p; the ring's load falls from 8-11 fF to
  1.9 fF a side).
* **Duty lost with frequency** (cml2cmos_tb, tt): with the replica bias the
  mean of INV1's output sank to 0.49 V against a 0.6 V trip point at 3.2 GHz
  (INV1 pulls down faster than up under small drive); duty 34 % when settled.
  Fix: INV1 biased by a low-pass (100 kohm, 200 fF) from its own output, so
  the mean of its output equals its trip point, which INV2 shares. Settled
  duty 50-54 % from 0.3 to 3.2 GHz at tt. Closing the same loop around the
  whole chain (output to gp) wandered, and a weak global term added to the
  local one (100 or 400 kohm from the output to fp) stopped the output at
  3.2 GHz even at tt; both dropped.
* **Measured before it settled** (cml2cmos_tb, tt): the first benches read
  duty 4-6 ns after the input started; the coupling (1.5 ns) and then the
  self-bias (about 40 ns) were still moving, which made two variants look
  worse than they were. Fix: the bench measures after 45 ns.
* **Weak cross-coupled pair between the two chains** (scratch variants, tt):
  did not even the duty; the pair latched and the chains could not flip it at
  3.2 GHz, and in standby (both chains in the same state) it drew 208 uA from
  vddl. Removed.
* **Standby current through the replica** (cml2cmos_tb, tt, standby op):
  388 uA with vm pulled to vddl against the replica's NMOS. The replica is
  gone; standby pulls fp, fn to vss and draws 20-28 uA (the feedback
  resistors across a railed INV1).
* **Pre-amplifier V_CE** (cml2cmos_tb): 1.44 V at tt with the loads on vdd,
  1.56 V at ff with a 0.6 V common drop. The pair's emitters sit two VBE under
  the input, so the off side sees almost 2 VBE. Fix: a 1.45 kohm common
  resistor (0.72 V); 1.26 V tt, 1.48 V ff.
* **Open: ss at 3.2 GHz** (cml2cmos_tb, ss): the output toggles but its duty
  wanders between 21 % and 55 % even after 55 ns (INV1 at 1.14 V and 105 C
  has too little current for 0.4 V of drive). Larger INV1s with larger
  coupling caps (2u/4u with 48 fF, 3u/6u with 75 fF) did not fix it. The next
  step is a differential lv stage with its own tail current from ib, or
  running the chain's first stage from a higher current. Not done.
  A probe (the pre-amplifier replaced by ideal 1.0 V p-p sources, ss,
  3.2 GHz) settles at 43 % duty, and at 32 % with 0.8 V p-p: more swing alone
  is not enough; the inverters after INV1 are also short of speed and
  balance at 1.14 V, 105 C.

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

What was run
------------
All at tt, ss and ff, schematic with the cells' wire loads, ideal ib of 20 uA,
inputs from CML sources (cm vdd - 0.25 V, 350 mV a side, 40 ps edges, 50 ohm):

* cml_div4_tb: divides by 4 from 0.5 to 10 GHz at every corner (the ends of
  the sweep, not limits found); 10.5 mW tt, 10.6 ss, 10.2 ff; V_CE at most
  1.24 V (ff); input 1.9-2.2 fF a side.
* cml2cmos_tb (measured after 45 ns): duty 50-54 % at 0.3, 1.35, 1.6 and
  3.2 GHz at tt and ff; at ss 50-52 % to 1.6 GHz, and 29 % (wandering) at
  3.2 GHz. 2.9-3.4 mW; 1.9 fF a side; standby 20-28 uA from vddl.
* cml_buf_tb: 389 mV a side at the far end of 200 um + 100 fF at 3.2 GHz
  (tt), 440 mV (ss), 332 mV (ff); 7.4 mW; V_CE at most 1.44 V (ff).

Not run: mismatch, supply noise, the cells with the real bias and ring, the
divider's self-oscillation with no input, and any layout.
