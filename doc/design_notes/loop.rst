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

Swapping the transistor blocks in (tt)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Step 1, the filter (benches/swap/step1_lpf.sp): the lpf cell in place of the
ideal R, C1 and C2. The first run, started with uic as the behavioural deck is,
slipped cycles for 2 us (errors up to 4.9 ns): with uic the cap_cmim's inner
node (behind its 55 mOhm) starts at 0 V, so vctrl fell to ground at t = 0.
Fix, in the deck: an operating point with the .ic values, the phase-domain
divider's run input stepping up 1 ps after it. Then 1000, 982, 939, 756, 422,
-7 and -166 ps at edges 0, 1, 2, 5, 10, 20 and 50, as the ideal filter;
last 30 cycles within 9.0 ps.

Step 2, the detector (benches/swap/step2_pfd.sp): the pfd cell driving the
ideal pump, its reset input tied low from the start. The loop slipped one
cycle before it locked (1000, 1105, 1416, 3081, -3825 ps at edges 0, 1, 2, 5,
10), then held within 11.7 ps over its last 30 cycles. The detector's
flip-flops start in whatever state the operating point leaves them, with no
reset sequence; the likely cause, not confirmed by a further run, is a held
DN at the start. Fix: the loop benches hold the detector in reset (rst) until
a falling reference edge before the first aligned pair, as the standby wake
does; the settling run does so and starts at +910 ps with no slip.

Steps 3 and 4, cp_sampler with the bias, then v2i: taken together as the
settling run of bench loop (benches/pllloop.py), since the pump needs the
bias's current and the sampler its presets; not run as separate steps.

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

Open, seen in the sign-off run
  * At the switch from preset to ping-pong vctrl steps down about 70 mV
    (doc/img/lock_tt.png, 0.2 us): the pump's output node floats during
    preset (0.45 V at tt) and shares its charge with the first capacitor it
    joins. The loop recovers within the acquisition; the plan's rule that no
    Cs joins the filter more than 20 mV away (review R6) is not met at that
    instant. To look at: hold the pump's output at vctrl during preset.
  * At ss the loop settles to a static offset near -55 ps (feedback early),
    against -7 ps of the detector alone: about 3 fC a cycle of net charge at
    58 uA from the pump and sampler at ss. The pump's net charge for equal
    pulses at ss is +0.95 fC at 1.65 V (cp_tran), and it has a dead zone
    between 150 and 250 ps there; the rest is not yet traced.

All-transistor loop (make loop-full, tt)
  Run once with a 0.25 us span (doc/runs/README.rst): it follows the
  settling run's course for its 25 cycles and is too short to judge lock; the
  whole settling would take about 5 hours of CPU. Not run to the end.
