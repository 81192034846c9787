The loop
--------

The loop was closed first on behavioural blocks (benches/loop_behavioural.sp:
XSPICE flip-flops for the detector and the phase generator, an ideal pump and
switches, an ideal filter, the oscillator in the phase domain). At 48 uA and
13.3 MHz/V it settles from a 1 ns late edge with the error at edges 1, 2, 5, 10,
20 and 50 of 981, 938, 753, 418, -11 and -164 ps; model/loop.py's exact
discrete form gives 980, 937, 750, 414, -11 and -162 ps for the same loop, and
fc 1.35 MHz, PM 60.6 deg, closed-loop bandwidth 2.11 MHz. The behavioural
loop's residual offset, -8.8 ps over its last 30 cycles, comes from the
XSPICE bridges' thresholds, not from the loop.

Swapping the transistor blocks in (benches/pll.py, benches/pllloop.py, tt)

Pump read with the wrong sign (bench blocks, tt)
  The pump bench holds ``out`` with a source and reads its current; ngspice's
  i(vout) is positive for current pushed into ``out`` by UP, and the first
  reading took it the other way, so every code came out "of the wrong sign".
  Fix: UP is +i(vout), DN is -i(vout); the bench refuses a code whose current
  has the wrong sign rather than reading its magnitude.

Oscillator runs stopped with 'timestep too small' (bench vco, tt, band 0)
  With the step capped at a fiftieth of the period (13 ps at band 0), VBIC
  devices in cml_div4 and the ring failed to converge after a rejected step.
  Fix: the step is capped at 7 ps, and each run is the start-up (2 ns, two
  periods at band 0) and six periods; 1.16 GHz read over 20 ns agrees with
  the short run to 0.01 %.

Settling run stopped near 300 ns (bench loop, tt)
  'Timestep too small' at 260-390 ns in every run with 1 ns steps, the node
  named being one of the quiet inputs (m0, sb, refin) or the bias's HBT. The
  failures fell on the phase-domain divider's edges (within 0.5 ns of an fdiv
  rising or falling edge at each of seven runs): after a long step, Newton
  could not follow the tanh edge. Gear integration, itl4 = 100, looser vntol
  and a bias without self-heating all still failed. Fix: steps up to 0.2 ns
  (or, equally, a softer edge, kedge 10, with 1 ns steps); kept at 0.2 ns and
  the divider's 100 ps edges.

No operating point for the whole synthesizer (ten cycles on transistors, tt)
  With every block in, gmin stepping, source stepping and the transient ramp
  all failed, naming the bias's HBT. Each half of the synthesizer found its
  point alone; the whole did once every node had 1 nS to ground (rshunt 1e9,
  where the other benches use 1e12). That conductance takes at most 3 nA from
  a node: on vctrl, under 0.03 fC in a 10 ns cycle. Kept for the transistor
  runs, with its reason in the deck.

Lock read 120 ps off (bench loop, tt, first run)
  The first settling run read lock_phase_ps = 120.2 with the error settling to
  -105 to -110 ps, feedback early. The bench had timed the reference at the
  detector's buffered output ``ref``, which comes about 113 ps after the
  reference arrives (the input buffer, pfd_late at tt), while the detector
  compares its two inputs. Fix: the offset is read between the detector's two
  inputs, refin as it arrives and fdiv, where the detector's own static offset
  is -7 ps (pfd_dz, tt).
