Benches
-------

Failures of the benches themselves, with the run that showed them.

100 MHz spur read from the phase-domain ring (bench loop, tt)
  spur_100m_schematic_dbc came from the settling run, whose ring and dividers
  are behavioural, while the row reads the transistor loop run. Fix: the
  ten-cycle run, every block on transistors at the trim code the logic
  picks, reads the ring's own phase over its ten reference periods, removes
  its trend (a quadratic: the frequency and its drift while the loop
  corrects) and turns the 100 MHz component into dBc
  (``measure.ring_spur_dbc``); the settling run's figure is printed as
  spur_100m_settling_dbc. At tt (``signoff sim``, band 25, trim 5) the
  ten-cycle figure is -43.41 dBc against -69.25 dBc from the settling run.
  The ten cycles start 516 ps late, so the pump corrects that error in every
  cycle and its charge steps vctrl once a period. The reading holds those
  steps, which a locked loop with its 15 ps offset makes some 30 times
  smaller, so it is pessimistic. The run costs the same,
  since the ring's edges were already in its output.

clkcmos read at 3.172 GHz (bench vco, ss)
  The CMOS copy was read on the band whose straight line between 0.9 and
  2.4 V reaches 3.2 GHz nearest the window's middle, at the voltage on that
  line. The curve bends, so at ss band 29 at 1.547 V ran at 3.172 GHz. Fix:
  the band that the search picks at vmid, the voltage for 3.2 GHz on its
  curve through 0.9 V, vlo, vmid, vhi and 2.4 V, and one move along the
  local slope if the ring then runs more than 0.3 % off. Bench vco at ss
  (``signoff sim``): band 29 at 1.626 V, 3.2011 GHz, duty 48.30 % (1.695 from
  50) and edges of 43.13 ps, the whole bench 879 CPU-seconds on a loaded
  machine; by hand at tt band 25 at 1.617 V, 3.2012 GHz, duty 48.88 % and
  31.1 ps. The point adds five oscillator points a corner (three for the
  search, vlo and vhi on the band) to the long one.

Iteration-limit message taken for a pass (ten-cycle run, tt; oscillator decks, ss)
  When the direct Newton fails at a transient's first point and dynamic gmin
  stepping then finds it, ngspice keeps the failure's message and prints it
  at the next 'stop when' pause as ``doAnalyses: Too many iterations without
  convergence`` followed by ``tran simulation interrupted``. The error filter
  passed that line, and would have passed it after a failed operating point
  too. Fix: ``spicerun.unrecovered`` fails every such line unless the last
  stepping note before it is a completion and the analysis was only paused.
  Every log of benches blocks and loop at tt and of the oscillator decks run
  at ss for the clkcmos point holds the message in that recovered form only.

make lock ended 2 (make lock, clean clone)
  The target ran ``signoff sim`` and then the plot, but ``signoff sim`` ends
  non-zero while a row of its bench prints no value, which spur_ref does
  until the extracted cell stands in the loop run, so the plot was never
  drawn. Fix: ``benches/lockjob.py`` runs the bench, draws the plot once the
  bench has run to its end, lists every row of the bench with the status
  that ``signoff sim`` printed for it, and ends 0 when the lock rows are met.

Cs and Ron assumed in bench noise (bench noise, tt)
  The noise budget took Cs as 0.6 pF scaled by the measured C2 and Ron as
  1 kOhm, where the sampler's admittance gives 659, 719 and 600 fF and 622,
  1,029 and 386 Ohm at tt, ss and ff. Fix: bench noise runs the sampler's
  admittance deck as bench blocks does and takes its trim code by the
  logic's count rule. Its first run stopped with "unknown subckt" on the
  sampler, because the sampler was not among the bench's cells in
  signoff/euclase.toml; with it added, bench noise at tt (``signoff sim``)
  gives 10.841 ps against 10.78 ps with the assumed values, 531
  CPU-seconds.

No operating point in the standby leakage run (bench loop, tt; bench standby, ff, 105 C)
  The leakage run started from nodesets on the phase generator's mode lines,
  which put the cell in standby from its first iteration. In clean-clone runs
  its operating point failed ("timestep too small" at the bias's preset
  diode Q1) at tt in bench loop, and at ff and 105 C in bench standby once v2i
  had its own mirror branches in the bias; the same decks without the
  nodesets converge in ngspice's gmin stepping and hold the cell in standby.
  Giving the preset diodes no self-heating (selft = 0) also let them
  converge, but then the wake run's transient left the operating point: Q1's
  voltage fell 6.5 mV after sb fell and the presets drifted for
  microseconds, so that was not kept. Fix: the leakage run goes without the
  nodesets at every temperature (noopiter), and the kit's HBTs start off at
  105 C as before. By hand on the decks of a clean-clone run it converged at
  tt, ss and ff in bench loop and at 105 C in bench standby, and for the drawn
  cell alone.
