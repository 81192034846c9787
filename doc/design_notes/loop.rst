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
  * With the settling run driven by sources, vctrl stepped down about 70 mV
    at the switch from preset to ping-pong (doc/img/lock_tt.png, 0.2 us):
    the pump's output node floats during preset and shares its charge with
    the first capacitor it joins. The run now takes its modes from the logic,
    which acquires in transparent mode before the handover (see below).
  * At ss the loop settles to a static offset near -55 ps (feedback early),
    against -7 ps of the detector alone: about 3 fC a cycle of net charge at
    58 uA from the pump and sampler at ss. The pump's net charge for equal
    pulses at ss is +0.95 fC at 1.65 V (cp_tran), and it has a dead zone
    between 150 and 250 ps there; the rest is not yet traced.

All-transistor loop (make loop-full, tt)
  Run once with a 0.25 us span (doc/runs/README.rst): it follows the
  settling run's course for its 25 cycles and is too short to judge lock; the
  whole settling would take about 5 hours of CPU. Not run to the end.

Run time of the loop's benches
------------------------------

Each ngspice run takes one of the machine's core slots first
(``spicerun.core_slot``: an flock on one of ``os.cpu_count()`` files in
/tmp/euclase-fabric-slots), so the benches that ``signoff run`` starts side
by side never run more simulators than there are cores. Every bench ends with
``wall time: BENCH CORNER W s, cpu C s``, C being the CPU time of the bench
and of every simulation it waited for.

Pump codes and the late flag (bench blocks, every corner)
  The pump's 32 operating points (16 codes, UP and DN) were set with
  ``alterparam`` and a ``reset`` each, which reparses the deck: 37 CPU-seconds
  at tt. The sources are now set with ``alter`` and the points are the same
  to the printed digit, for 20 CPU-seconds. The late flag's nine detectors ran
  52 ns with 5 ps steps, 330 CPU-seconds at tt. They now run 42 ns with a
  20 ps largest step and are read after the third edge pair (39 ns): the same
  flags at tt for 100 CPU-seconds.

Oscillator points
  The first idea was one transient a band with a staircase of control
  voltages. It does not pay: after a step of vctrl the ring's frequency
  settles with a time constant near 3 ns (band 31 at tt was still 1 % short
  6 ns after the step), so each level would need about 15 ns against the
  2 ns that a start-up from the operating point needs. Each point keeps its
  own operating point and kicked start, and is cheaper in three ways. The
  operating point starts from a .nodeset written once a bench by an
  operating point of band 16 (55 Newton iterations in place of 654, which
  gmin stepping needed from zero). The first three periods after the kick
  are left out and the frequency is read from every whole period after them
  (three or more), the reading refused if those periods spread by over
  0.5 %. The first point of a band runs long enough for the slowest corner,
  and each later point (at a higher vctrl) runs as long as its predecessor
  took to its seventh rising edge and 2.4 of its periods more. Against the
  earlier runs
  (2 ns of start-up and six periods of the slow corner) at tt, bands 0, 12,
  25 and 31 at 0.9, 1.65 and 2.4 V agree within 0.021 % (band 0 at 2.4 V:
  1.41466 against 1.41496 GHz), and a point costs about 5.6 CPU-seconds
  against 8.9 (both measured on the shared machine, so loaded alike only
  roughly).

Operating points at 105 C (oscillator runs, ss and the standby bench)
  At ss a point cost about three times tt's: each operating point went to
  dynamic gmin stepping (about 1,260 Newton iterations against 55 at tt),
  printing "temperature limiting function received NaN". The cause is the
  temperature, not the band or vctrl of the nodeset: ngspice starts each VBIC
  junction of the kit's npn13G2 at a voltage taken from its saturation current
  at 27 C, which at 105 C carries amperes, and one npn13G2 on sources fails
  direct Newton from 95 C up while it converges in 7 iterations at 27 C. No
  option tried helped (noopiter, gminsteps, source stepping, itl1, reltol,
  vntol, optran), and at these temperatures the nodeset only made each
  iteration about four times longer. Fix: from 90 C up the oscillator decks
  carry no nodeset; the ss operating point fell from 10.4 to 2.9 CPU-seconds
  with the same node voltages to six digits, and the tt and ff decks are
  unchanged.

Largest step of the oscillator points (tt, ss, ff, with the keep-alive in cml_div4)
  The 7 ps cap was set against VBIC stops that may have come from cml_div4's
  floating latch emitters (doc/design_notes/cml.rst). With the keep-alive
  resistors in, bands 0, 16 and 31 at 0.9 and 2.4 V ran with a 14 ps cap at
  every corner, but read band 0 up to 0.18 % low (ff, 2.4 V) and cost 51
  against 62 CPU-seconds for the six points at tt, 68 against 76 at ss and 68
  against 64 at ff: the steps are set by the local truncation error, not by
  the cap. The cap stays at 7 ps.

Spurious first edge (oscillator runs, every corner)
  The operating point leaves op - on a few pV from zero; when that residue is
  negative, the kick crosses zero upward at t = 0 and the reading counted it,
  so the three periods left out began one period early and the read periods
  held some of the ring's settling (up to 0.3 % high at ss and 2.4 V, 0.06 %
  at tt). Fix: rising crossings count only after op - on has first fallen
  below -50 mV.

Start-up kick (oscillator runs, tt)
  With the 100 uA kick of the earlier runs, points at 1.65 and 2.4 V began
  with two or three small crossings of op - on before the ring took off,
  which the edge count read as periods. Fix: the kick is 400 uA for 100 ps,
  after which the fourth period is within 0.07 % of the settled one at every
  band tried.

Oscillator point too short (bench blocks, tt, band 0)
  With each later point run 1.1 times as long as its predecessor took, band 0
  at vmid ended before its seventh rising edge: its start-up took 0.66 ns
  longer than at vlo. Fix: the later point runs 2.4 periods of its
  predecessor beyond that time.

Start-up from .ic (oscillator runs, tt)
  An .ic that unbalanced the ring's first stage by 0.2 V (in place of the
  kick) left no operating point: the transient's operating point failed at
  the bias's HBT. Not used.

Ten reference cycles
  The divider's first edge after its release is not known before the run,
  and an earlier form ran 30 ns to find it and then ran again. The run now
  stops at that edge (ngspice ``stop when``), sets the reference's first
  rising edge 0.5 ns before the next feedback edge and the detector's
  release 4 ns before it (``alter`` of the two sources), and resumes for ten
  cycles and 1.5 ns. At tt it simulates 124 ns for 613 CPU-seconds and gave
  a start error of 488 ps, 320 ring cycles between feedback edges 1 and 11,
  a correction of the right sign and 47.1 mW.

Profile of the settling run (tt)
  400 ns with the sources driving the modes: 4,053 time points and 862
  rejected, 21,304 Newton iterations at about 6 ms each, and 2,640 for the
  operating point. Steps are short (30 to 40 ps) for about 1 ns after each
  reference edge, where the pump, the phase generator and the charge sharing
  switch, and 0.2 ns elsewhere. Each iteration solves about 650 MOSFETs, 274
  of them in nonoverlap. itl4 = 10 in place of 100 changed little (50
  against 53 iterations a ns). Maximum steps of 0.1 and 0.5 ns gave the same
  course as each other and a course about 30 ps away from the 0.2 ns run,
  and rshunt = 1e9 moved it as much: the trajectory hangs on the pump's
  output node, which floats in preset, not on the step. Nothing cheaper was
  found that keeps the accuracy; the saving is in the length. The run now
  lasts until the acquisition and then the phase step have settled within
  25 ps (5 % of the step) by the loop's equations at the gains measured at
  the corner, each with a margin of 1.2, instead of a fixed 2.5 us.

The settling run under the logic
  The logic (rtl/, through d_cosim and Icarus, benches/cosim/euclase_cosim.sv)
  takes the band and trim as written registers and drives the modes, the
  presets, the trim, the detector's reset, sb and the divider's hold. The
  phase-domain divider gives its first edge one cml_div4 period after its
  release, as tspc_div does. Lock is found with ``stop when``, and the phase
  step (500 ps, feedback later) is placed the remaining cycles of the
  acquisition's settling time after it, and never under 40 cycles. The phase
  error at each reference edge after the step, with the mean error of the 10
  edges before it, goes to step_errors.txt in the run's folder.

No operating point with the logic in (settling run, tt)
  d_cosim leaves the logic's outputs low at the operating point, so the
  phase-domain divider ran there: its integrator has no DC solution with a
  current into 1 Tohm, and every node came out NaN. Fix: the divider is held
  until the transient starts (its run input is gated by time). Gmin and
  source stepping still failed with the bridges in (source stepping does not
  scale the bridges' outputs). Fix: the operating point of the same deck with
  the logic's outputs as sources at 0 V is run first and written as a
  .nodeset, from which the run with the logic converges in 14 to 30
  iterations. That first deck failed too in the sign-off run's netlist with
  1 Tohm to ground (gmin and source stepping both), and converges with
  1 Gohm, which is good enough for a guess. With every output low the
  sampler is in no preset, and vctrl starts near 0.4 V; the logic's preset
  brings it to vmid before the divider's release.

Time reversal in the Icarus shim (settling run, tt and ss)
  The shim prints ``time reversal`` when ngspice rejects a step after Icarus
  has gone on. It came 4 times in a run at tt, each a few ps back right after
  an output of the logic changed or at the stop at lock. The first check
  refused any step back within 20 ps of an edge of ref, fdiv or late, and at
  ss it refused the run over a step back from 130.211 to 130.204 ns with a
  fdiv edge at 130.194 ns: with the input bridge's 10 ps, that edge reached
  the logic at the very time ngspice stepped back to, which takes nothing
  back. The guard judged the analog edge, not what the logic saw. Fix: the
  cosimulation wrapper prints every change of the logic's inputs with
  Icarus's time (``logic_in``), and the bench pairs each with the analog
  edge: every edge must reach the logic once, within 250 ps of the bridge's
  delay, and the logic must see no other. The bridges switch at the first
  time point past the threshold, and away from the reference's edges the
  points lie up to 0.2 ns apart: in full runs at tt and ss (6d35781 with
  this check) the reference's edges reached the logic at most 35 ps late and
  fdiv's at most 105 ps, with 5 and 4 steps back in the shim. The logic
  counts fdiv's rising edges and reads late and the count at ref's falling
  edge, 3.7 ns or more from any fdiv edge through acquisition. A first form
  of the check took every input as low at the start and failed at tt, where
  late comes out of the operating point high; the levels now come from the
  analog run's first sample.

XSPICE devices lower trtol (settling run, tt)
  ngspice sets trtol to 1 wherever there are XSPICE devices, against 7 in
  the runs driven by sources. With trtol set back to 7 (``set xtrtol=7``)
  the run under the logic, on the cells of the sign-off run, stopped at
  0.93 us with 'timestep too small' in the bias's HBT (xbias.xq2), during
  the acquisition; the same cells driven by sources ran past 1 us. With
  ngspice's trtol of 1 it ran to the end, at about 0.73 CPU-seconds a
  simulated ns against 0.34 (2,126 s for 2.92 us, 87,845 time points of
  which 21,561 rejected, on a shared machine). Kept at 1: the settling run
  costs about twice as much as with sources.
  Later runs on the cells of commit 6d35781 at tt: with ``set xtrtol=3``
  the run went to its end in 1,572 CPU-seconds against 2,354 with trtol 1
  (231,256 Newton iterations against 328,102), with lock declared at the
  same 1.440 us and the phase error at every reference edge within 31 ps of
  the trtol 1 run (6.9 ps rms; 39.5 against 41.1 ps over the last 30
  cycles), about the spread that the maximum step and rshunt give. Gear with
  trtol 7 also ran to the end, 55 ps from it, for the same CPU. trtol 3 is
  kept.
  A 0.5 ns largest step with trtol 3 (the sign-off run's decks at f423bc8)
  stopped at tt at 0.48 us with 'timestep too small' in the bias's HBT
  (xbias.xq2), and at ss ran to the end for 1,226 CPU-seconds against 1,422
  with 0.2 ns. The 0.2 ns step stays.

Ten cycles started with the filter sliding toward vlo (bench loop, tt)
  In the sign-off run at 6d35781 the ten-cycle run at tt began 829 ps late
  and fell further behind each cycle, with a net filter charge against the
  error (-387 fC): vctrl and C1's node fell from the .ic's 1.617 V toward
  vlo, to 1.34 V, in the 30 ns before the reference started, while the
  detector's reset kept the pump off. At ss and ff the same nodes held their
  .ic values. The sampler's mode flip-flops are clocked by the reference,
  which the deck placed only after the first feedback edge, so they kept
  whatever state the operating point gave them, at tt one that presets the
  filter. Fix: two reference pulses at 0.3 and 2.3 ns, while the detector is
  still held in reset, load the flip-flops with the deck's modes. The pulses
  went with the mode flip-flops; the modes now follow m1 m0 from the
  operating point.

Spur window one step short (bench loop, tt)
  The 100 MHz spur was read from the samples of the last 200 ns, whose first
  sample lies up to one step (0.2 ns) after the window's start, so the span
  was 19.981 periods and the reading (which needs whole periods within 1 %)
  refused it. Fix: the window starts with a sample interpolated at its exact
  start (pllloop.last_periods).

Settling run under the logic, first full run (bench loop, tt)
  ``signoff sim signoff/euclase.toml loop --corner tt``, schematic, band 25,
  trim 5: lock declared at 1.440 us (128 cycles after the divider's
  release), the step at 1.843 us, the offset before it -18.7 ps, and after it
  485, 384, 211, 63, -39, -92, -113 and -116 ps at every fifth edge.
  lock_phase_ps 39.59, spur_100m_dbc -67.58, handover_step_mv 0.69, and no
  step back in the Icarus shim. The whole bench took 3,036 CPU-seconds.

The pump's gain read on the drawn cell (ladder, tt)
  Bench blocks took the pump's gain from the schematic cp's DC current, and
  make cellcheck compared the two views by the step that one late edge left on
  c1n, which at ss gave +0.036 and -0.127 mV for +25 and -25 ps on the
  schematic: no odd response, so the reading sat near the deck's floor. Fix:
  a ladder (benches/ladder.py) with vctrl held at the lock voltage through a
  meter, which copies the current out of vctrl and c1n onto an ideal 1 pF
  capacitor, and one error a cycle from 5 to 500 ps either way.
  Four failures on the way, all at tt on the schematic unless named:

  * A 40 GHz decaying sine as the step guide, restarted before every edge
    pair, left millivolts of ripple into the quiet part of each cycle at
    reltol 1e-4 and held every step near a picosecond. The guide is now a PWL
    source whose corners fall every 4 ps through the pulses and nowhere else.
  * At reltol 1e-3 (10 ps guide, 100 ps elsewhere) the aligned cycles'
    charge wandered from -0.55 to +0.43 fC, more than the 5 ps points
    themselves (0.28 fC). reltol 1e-4 with 25 ps steps between the pulses
    holds the aligned cycles of one path within 0.01 fC.
  * Read cycle by cycle, the late side gave 43.7 uA and the early side
    38.6 uA at 50 ps, and the cycle after the 500 ps early point still
    passed -2.57 fC, 17 % of that point's charge. Cause: the pump's output
    node keeps its share of the charge at each swap and hands it to the
    other path, which passes it a cycle later. The next cycle after that
    passed 3.2 % (17.5 % squared). Fix: the ladder reads that share from the
    cycle after its last error and takes it off each cycle, (W_k - r W_k-1)
    / (1 - r). Late and early then give 56.1 and 54.5 uA at 50 ps, and differ
    by at most 2.9 % of the slope's charge at 25 and 50 ps and by 0.04 fC
    below (code 7, vctrl 1.65 V).
    The output node is 151 fF on the schematic and 317 fF on the extraction
    (carry 17.5 and 29.9 %); ``model/loop.py`` now takes it (``cout``).
  * vctrl's two steps, which read the sampling capacitors, were first put
    in an aligned run beside the ladder's run as well, and cancelled in the
    difference. The ladder is now one run, its baseline the two aligned
    cycles before the first error.

  The single run costs 418 CPU-seconds on the schematic and 496 on the
  extraction at tt, on a shared machine.

Ladder read across the swap (bench blocks, ss, extracted cp_sampler)
  The first ladder read each cycle from 1 ns before its edge pair to 1 ns
  before the next. At ss the drawn phase generator swaps 4.3 ns after ref
  falls, 0.7 ns before the next edge pair, so each error's share fell into
  the next cycle's reading and the carry came out -0.853. Read instead from
  3 ns after each edge pair (bench loop at tt), the slope fell from 55.65
  to 50.05 uA and the two signs differed by 13.8 % against 8.7 % on the same
  run: a pulse couples charge into vctrl while it lasts (+2.9 fC for the
  500 ps early point, a sixth of its charge), which the swap takes back, so
  a reading that ends inside the next pulse holds part of the next error.
  Fix: the ladder finds the swap in its last aligned cycle and reads from
  1 ns before each edge pair when the swap comes 0.5 ns or more before that
  (tt: 7.6 ns after the edge pair), from 3 ns after it otherwise (ss), and
  says which in the log. vctrl steps 1.5 ns after an edge pair, so that the
  sharing path takes the step before ref falls and the other path at the
  swap, at any corner. At ss the reading still holds a part of the next
  pulse's coupled charge; errors apart by an aligned cycle, summed over the
  pair, would remove it at the cost of about 15 more cycles.

Lock read on the step's swing (bench loop, ss, extracted cp_sampler)
  With the run's length sized by the loop's equations at the ladder's slope
  (119.83 uA at code 10, 1.858 times the DC current), the equations settled
  within 25 ps in 38 cycles after the step, so the run stopped 45 cycles
  after it. The transistor loop swung to -151 ps 20 cycles after the step,
  and lock_phase_ps, read over the last 30 cycles, came out 157.01 ps. The
  pump gives its slope only for short pulses (0.54 of it past 500 ps).
  Fix: the runs are sized on the DC current, as before the ladder.

The 100 MHz spur in lock
------------------------

Row spur_ref is read from a run of the whole synthesizer on transistors that
starts in lock (``pllloop.in_lock``). It takes the settling run's end: vctrl,
c1n, csa and csb at its last point, all moved by the same shift onto the
transistor ring's own lock voltage (below), and the feedback as late as the
settling run's lock offset, the mean error over the ten edges before its
phase step. Eight reference cycles let the transistor ring take over from the
phase-domain one and the sampling capacitors' half-rate pattern build up, and
the spur is read over the next ten whole periods. The run follows the
settling run, since it needs its end. The ten cycles that start 500 ps late
keep count_error, correction_sign and power_mw, and their spur is printed as
spur_100m_late_start_dbc.

The method's floor, spur_100m_floor_dbc, is the same reading on the free
ring (ring, v2i, bias and the ring's loads, no loop) at the fitted lock
voltage, with the same 10 ps largest step and a reference source whose only
load is 50 Ohm and 10 fF, so that its edges put their breakpoints into the
time steps as in the loop. The same run gives the free ring's frequency at
that step, from which the in-lock run's shift is taken.

In-lock run started 0.3 % slow (bench loop, tt)
  The first in-lock run started from the settling run's end voltages as they
  were. Its feedback fell behind by about 20 ps a cycle (19, 41, 64, ...,
  209 ps over 14 edges) and spur_100m_dbc read -61.96 dBc (``signoff sim``
  loop at tt, extracted cp_sampler, three cycles settled). Two causes add.
  The settling run's ring is fitted on oscillator points run with steps of
  about 5 ps, while the transistor runs use 10 ps, at which the free ring at
  1.72109 V runs at 3.19037 GHz, 0.30 % slow (3.19880 GHz at 5 ps). The
  phase-domain ring also locks 5.4 mV above the fitted curve's lock voltage
  (1.72648 against 1.72109 V). Fix: every held node moves by the fitted lock
  voltage plus (N fref - f_free) / Kvco, less the settling run's final vctrl,
  with f_free read on the floor's free-ring run at the same step: +11.01 mV
  at tt, +26.20 mV at ss and +6.12 mV at ff. By hand from the same settling
  run the errors then went 1.5, 5.6, 10.4, ..., 42.0 ps, and the spur read
  -76.87 dBc.

Lock offset read from the step's tail (bench loop, tt)
  The feedback's start was first the mean error over the settling run's last
  ten edges, -3.3 ps, which still holds the tail of the 500 ps step; the
  transistor loop crept from there by about 4 ps a cycle towards 45 ps. Fix:
  the mean over the ten edges before the step, 40.4 ps. By hand from the
  same settling run the errors then stayed between 45 and 57 ps.

Spur reading moved with the window (in-lock run, tt)
  With three cycles settled, windows of ten periods starting at edges 1 to 4
  of the run read -68.0, -68.5, -69.1 and -70.8 dBc, and windows of nine
  periods -65.5 to -77.1 dBc (by hand, extracted cp_sampler). vctrl stepped
  by 0.9 mV and then 1.8 mV from one cycle to the next with alternating
  sign: the ping-pong sampler's half-rate ripple, about 20 dB above the
  100 MHz tone, was still building up, and a projection on 100 MHz alone
  takes in part of a half-rate tone whose amplitude moves. Fix: eight
  cycles settled, and ``measure.ring_spur_dbc`` fits the quadratic trend,
  the 100 MHz tone and a half-rate tone of linearly changing amplitude
  together by least squares. The same four ten-period windows then read
  -69.3, -70.2, -71.2 and -72.6 dBc.

Results
  ``signoff sim signoff/euclase.toml loop --corner X --out
  build/signoff/loop_X`` with the code of a881b09, tt, ss and ff side by side
  with three other sign-off runs on the machine, cp_sampler extracted and the
  rest schematic:

  ======================================  ========  ========  ========
  figure                                  tt        ss        ff
  ======================================  ========  ========  ========
  spur_100m_dbc (in lock, the row)        -76.83    -76.82    -64.95
  spur_100m_floor_dbc (free ring)         -82.16    -91.68    -84.62
  spur_100m_settling_dbc                  -68.49    -64.59    -70.63
  spur_100m_late_start_dbc                -51.03    -46.68    -45.92
  feedback in the read (ps)               55 to 37  -18, -15  113, 104
  ======================================  ========  ========  ========

  Before, the row read the late-start ten cycles: -48.57, -45.16 and
  -44.48 dBc with the projection on 100 MHz alone (sign-off run at 9c5c483);
  the joint fit reads the same runs at -51.03, -46.68 and -45.92. At ss and
  ff the in-lock reading moves by under 0.5 dB as the window's start goes
  from edge 5 to edge 9; at tt it falls from -73.78 to -76.83 dBc over those
  starts, as the half-rate steps of vctrl settle from 2.42 / -1.26 mV to
  1.69 / -1.86 mV, so at tt the figure may still fall a little with a longer
  run. The same fit puts the half-rate tone of the in-lock run at -52, -55
  and -49 dBc, against -49.04, -49.43 and -46.44 dBc for bench sampler's
  worst mismatch sample. At ff the transistor loop sits 104 to 113 ps late,
  against 80 ps before the settling run's step; the cause of the higher
  spur there is not traced.

  The in-lock run costs 519, 550 and 691 CPU-seconds (ngspice's own time)
  at tt, ss and ff, and the free ring 106 to 142. The bench's wall time
  grows by the in-lock run, since it follows the settling run (838 to 903
  CPU-seconds): loop took 1,599, 1,593 and 1,676 s of wall time and 1,917,
  2,038 and 2,222 CPU-seconds on the loaded machine.

In-lock spur at half the largest step (tt, ss, ff), open
  ``make spur-step`` reran the in-lock run and the free ring with a 5 ps
  largest step from the state of each corner's run above (doc/runs/
  spur_step_tt.txt, spur_step_ss.txt, spur_step_ff.txt; 1,307, 1,401 and
  1,754 CPU-seconds beside other runs):

  ======================================  ========  ========  ========
  figure at 10 ps / 5 ps                  tt        ss        ff
  ======================================  ========  ========  ========
  spur_100m_dbc                           -76.83    -76.82    -64.95
                                          -78.62    -77.85    -73.02
  spur_100m_floor_dbc                     -82.16    -91.68    -84.62
                                          -93.11    -98.15    -83.26
  feedback over the read at 5 ps (ps)     38 to 16  -16, -12  81 to 58
  ======================================  ========  ========  ========

  The figure moves by 1.79, 1.03 and 8.07 dB, over the 1 dB aimed at, while
  the floor stays 5 dB or more below it. The step moves the ring's frequency
  (0.30 % at 10 ps against 0.04 % at tt), so the shift and the start differ,
  and the loop's offset then drifts by 1 to 3 ps a cycle through the read at
  tt and ff. The 100 MHz reading follows that offset: at ff it stays at
  -65 dBc at 10 ps, where the feedback holds at 104 to 113 ps late, and falls
  from -63.6 to -73.0 dBc as the window's start moves over eight cycles at
  5 ps, where the feedback falls from 89 to 58 ps. At ss, where the feedback
  stays within 5 ps of -15 ps at both steps, the ten-period windows from
  edges 5 to 9 read -77.31 to -76.83 dBc at 10 ps and -77.48 to -77.86 dBc at
  5 ps. A likely path from offset to spur is the pump's pulse on out, as wide
  as the offset, coupling into vctrl once a cycle, but it is not confirmed.
  By hand at tt, the same in-lock run with 20 cycles settled in place of 8
  (30 in all, from the same state) showed that the 10 ps step itself is too
  coarse once the loop has settled. At 10 ps the feedback settled towards
  27 ps late and the ten-period reading stayed between -76.6 and -77.1 dBc
  for window starts at edges 9 to 18, then -78.10 dBc at edge 21 (1,148
  CPU-seconds). At 5 ps the feedback stopped at 13 to 14 ps late from edge
  22 on, and the reading fell on to -86.10 to -86.88 dBc for starts at edges
  18 to 21 (1,715 CPU-seconds). Settled, the two steps differ by about 8 dB
  at tt, and the 10 ps reading lies within 5 dB of its own floor there.
  Not fixed: the in-lock run needs a 5 ps step (or shorter) and about 16
  cycles settled before its figure can be judged at half the step, which
  about triples its CPU; whether 5 ps holds within 1 dB at 2.5 ps is not
  run. The row (-35 dBc) and its stretch (-45 dBc) hold at every corner at
  both steps.

Ladder read early at ss on the resized phase generator (clean-clone run)
  In the clean-clone run at ddd6dc5, benches blocks, loop and standby at ss
  stopped with "the cycle after the last error passes 4.92 of its charge"
  (4.22 in loop). The resized phase generator now swaps 7.74 ns after the
  edge pair at ss, so the ladder took the early reading (from 1 ns before
  each edge pair), but the share that follows the swap, slower at ss, was
  still under way when the next reading began, and the 500 ps cycle's charge
  fell partly into the cycle after it. Fix: when the early reading's carry
  is out of range, the ladder reads every cycle from 3 ns after its edge
  pair, which holds the share whole. Re-read from that run's own ladder
  output, blocks at ss gives carry 0.180 and a slope of 80.36 uA, loop at ss
  0.186 and 117.36 uA (its own code), and tt and ff keep the early reading
  (53.26 and 32.67 uA). tests/test_ladder.py holds a synthetic case of a
  slow share behind an early swap.

Phase margin judged without the tuning path's delay
  model/loop.py took the oscillator as a static gain, and the real-number
  model's ring followed vctrl at once, while on transistors v2i's diode
  nodes and the ring's tail gate lines move the frequency only after a
  few nanoseconds. Bench blocks passed phase_margin at ss with 2.1 degrees
  to spare. The step runs of benches/tunestep.py (vctrl 20 mV each way on
  the schematic ring with v2i, the bias and its loads) give 6.21 ns at ss,
  band 30, 1.571 V, where pd1 and pd2 lag 2.1 to 2.3 ns, itb 5.4 ns, and
  the ring adds about 0.6 ns. At a crossover near 2.9 MHz that costs about
  6.5 degrees, and the least margin at ss falls from 47.1 to 40.6 degrees
  over the rows of ``signoff sim`` of bench blocks at 27b9c97. Fix of the
  judgement: bench blocks measures the delay at the band of N at its lock
  voltage and the loop's equations take it as two equal poles, as does the model's
  ring (tune_tau_s, measured in benches loop and standby too). In the
  clean-clone run at d59ca17 the delay was 5.36-5.66, 6.21-6.58 and
  4.69-4.89 ns at tt, ss and ff over the bands of N = 16 to 32, the margin
  51.46 and 53.44 degrees at tt and ff, and 40.21 degrees at ss in
  ``signoff sim`` of bench blocks at 9d4c33a, so the row shows the fault at
  ss. Ten step runs a corner beside
  the pump's ladder pushed blocks at ss, loop at tt and noise at ss past
  their time-outs in that run; the middle three N lay within the ends' range
  or 0.2 ns of it, so the bench now measures N = 16 and 32 only. Faster
  tail mirrors and a lower trim target were tried and left out
  (doc/attempts/phase_margin_1.rst to phase_margin_3.rst), and the row
  stays on signoff/pending. The settling run's phase-domain ring reads
  v2i's outputs through the ring's diodes only, without the tails' gate
  lines, so it carries part of the delay that the model's ring takes.
  A fourth attempt lengthened the detector's reset pulse (246 to 313 ps at
  tt, 339 to 434 ps at ss), so that the loop sits where the drawn pump's
  current is near its DC value: in the clean-clone run at 0f1fa93 the
  margin was 55.04, 51.69 and 50.95 degrees and the bandwidth at most
  3.117 MHz, but the relock after standby (model) slowed from 1.105 us
  (``signoff sim`` of bench standby at tt at 8a4db73) to 1.355 us at tt, and the change was taken out (doc/attempts/phase_margin_4.rst). Its
  side failures at ff (bench standby's ladder without an operating point
  at 105 C, bench loop's in-lock run stopped on a time step under KLU) are
  recorded there.
