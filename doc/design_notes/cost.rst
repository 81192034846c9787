The sign-off run's cost
-----------------------

The clean-clone run at 6abd708, with the changes below, took 271
CPU-minutes and 39 minutes on 8 cores, over the 200 CPU-minutes aimed at
(doc/attempts/run_cost_3.rst); the one at eb6cab3 took 279 and the one at
ef5e7e2 263. The machine's speed moved between those runs by about 9 %.

The clean-clone run at 6bf60d0 took 304 CPU-minutes, of which the benches
printed 288: loop 115 (the settling run 1,420 to 1,600 CPU-seconds a corner,
the ten cycles 900 to 1,160), blocks 53, vco 35, sampler 33, noise 25,
standby 18, pump 10. A profile of every deck at tt (each ngspice run's own CPU
time, benches run by hand side by side) put about 200 oscillator points a
corner at 7 to 10 CPU-seconds each, most of vco and blocks. The figures below
are from runs by hand at tt on the schematic unless they say otherwise; this machine's speed
moved by up to a third between runs of the same deck an hour apart, so only
runs made side by side at the same time are compared.

ngspice's default solver (the loop's two long runs)
  ngspice-45 here is built with KLU, but the decks used its default, Sparse
  1.3. Side by side on the same decks, KLU gave the same time points for
  less CPU: the settling run at tt 1,188 against 1,333 CPU-seconds (lock at
  the same 1.440 us, phase errors within 18 ps, 3 ps rms), the ten cycles 698
  against 797 (22,314 time points each), an oscillator point of band 10
  18.7 against 19.7 (mean of four pairs). With KLU in every deck, the loop
  bench stopped at ss in its first oscillator point: 'timestep too small' at
  the initial time point in the bias's HBT (xbias.xq1), where Sparse finds
  the operating point from the same nodeset. Fix: the settling run and the
  ten cycles carry ``.options klu`` (benches/benchenv.py, solver="klu");
  every other deck keeps Sparse, the .noise decks too, since KLU breaks
  .noise.

Oscillator points ran long (vco, blocks, standby, loop)
  Each point ran for a length sized for the slowest corner: START + READ + 1
  periods at 0.62 of the band's rough frequency for the first point, and for
  each later one its predecessor's length and 2.4 periods more. At tt, band 0
  at 0.9 V ran 9.8 ns for a last edge near 6.3 ns, and band 10 at 2.4 V
  5.0 ns for one at 3.2 ns. Fix (benches/decks.py): each point stops at a
  guess, the first at 0.9 and then at 0.75 of the rough frequency, a later
  one at its predecessor's length and then one period more, and runs on to
  the old length only while its last edge is missing; ngspice's complaint
  about the missing edge is left to the reader, which refuses a short point
  as before. Bench vco at tt simulated 254 ns of its 64 points against
  318 ns, with the same figures at tt and ss to the fourth digit (band 16 at
  0.9 V moved by 1 MHz; schematic); bench blocks at tt gave bw 1.822 / 2.313
  MHz and PM 59.62 deg against 1.820 / 2.316 and 59.61 (model, gains from
  the schematic blocks). The points' supply currents
  are now averaged over the read periods alone.

Operating points at 105 C (every bench at ss, bench standby), tried
  Each oscillator point at 105 C found its operating point only by dynamic
  gmin stepping, about 1,250 Newton iterations and 4 CPU-seconds, nearly as
  much as its transient, after ngspice had printed "temperature limiting
  function received NaN". A nodeset did not help. The cause is ngspice's
  first iteration, which sets every VBIC junction to vcrit, computed from
  the model's saturation current at its tnom of 27 C. At 105 C that is
  1.16 V (0.91 V at 27 C), while the saturation current has grown about
  6,600-fold. With the kit's self-heating on (selft=1 in npn13G2) the
  power at that guess throws the thermal node out of range, its limiting
  receives NaN, and the direct Newton is given up. One diode-connected
  npn13G2 fed through 100 kOhm (hbt_wcs) converges directly at 60 C but not
  at 70 C, and at 105 C it needs 148 iterations with a nodeset and 242
  without, 27 with selft=0 and 5 with a nodeset and the device set off. A
  nodeset holds the nodes but leaves the junctions at vcrit. Fix
  (benches/decks.py, benches/oscbench.py): the oscillator decks of
  measure_bands take the nodeset at every corner, and from 90 C up each
  operating point sets every kit HBT off after its reset (``alter
  @q.<path>.qnpn13g2[off]=1``, the devices found in the cells' netlist).
  An HBT set off starts at 0 V and then at the nodeset's voltages, and the
  operating point takes about 30 iterations. Below 90 C the decks are as
  before. At ff (-40 C) setting the HBTs off brought gmin stepping back,
  because the forward voltages lie above vcrit there and the junction
  limiting raises them from 0 V in small steps, and at tt it changed no
  iteration count.

  The runs below were made by hand on the schematic with Sparse, the old
  and the new deck of each line one after the other. "Before" is the deck
  without nodeset. Frequencies agree within 1e-8, and the printed supply
  currents and tuning-diode voltages agree in all six digits. The nodeset's
  own operating point (band 16 at 1.65 V) still goes through gmin stepping,
  about 5 CPU-seconds once a bench and corner. Bench vco at ss, run by hand
  with one deck at a time for the old and the new code side by side, printed
  the same lines and cost 594 against 738 CPU-seconds.

  In the clean-clone run at edc32ff, with the first point's ladder of early
  stops (below), bands 28 (vco) and 30 (blocks) at ss stopped with
  'timestep too small' in a cml_div4 HBT. Without the ladder, bench standby
  by hand at ff and 105 C then stopped the same way in band 20's second
  point, whose operating point gave no supply current. The oscillator decks
  went back to no nodeset and no HBT off from 90 C up, and their operating
  points to gmin stepping. The standby leakage run keeps the HBTs off
  (Phase generator without mode flip-flops, Standby leakage at 105 C
  without the flip-flops' nodesets).

  =============================  ======  ================  ================  ===================
  Deck                           Points  CPU-s before      CPU-s after       Iterations a point
  =============================  ======  ================  ================  ===================
  band 20 at ss (bench blocks)   3       26.1 and 27.7     15.3 and 16.7     2,731-3,156 to
                                                                             1,511-1,907
  band 0 at ss, 0.9 to 2.4 V     5       62.2              43.5              4,004-4,720 to
                                                                             2,698-3,495
  band 31 at ss, 0.9 to 2.4 V    5       44.4              24.7              2,778-3,215 to
                                                                             1,559-1,896
  band 20, tt models at 105 C    3       30.4              21.6              2,808-3,468 to
                                                                             1,372-2,032
  band 20, ff models at 105 C    3       23.9              15.9              2,462-3,443 to
                                                                             1,263-2,322
  =============================  ======  ================  ================  ===================

A fault in the pump reran the detector (fault cp_twin_nand_weak)
  The fault's row is pump_offset, but bench pump also ran the detector and
  pump against phase error (100 CPU-seconds of its 137 at tt), three corners
  over, for every run of the fault. Fix: bench pump runs the offset alone
  (37 CPU-seconds at tt, pump_offset 7.68 ps as before) and bench pumpdet
  the detector and pump.

The phase step followed the time steps (settling run)
  The step was a 0.9 ns trapezoid into the phase integrator. phi's tolerance
  scales with phi, hundreds of volts by the step, so nothing checked the
  trapezoid's area: with ngspice's trtol at 5 and 7 the first error after the
  step came out 66 and 84 ps from the run at 3, and at 3 it was 417 ps where
  the same run with the step below gives 374 ps. Fix: the divider model's
  port shift delays fdiv by its voltage in cycles of fdiv
  (benches/models/ring_div_phase.spice), a step of 0.05 over 0.1 ns: it acts
  on the output, so it is exact whatever the time steps.

trtol in the settling run, tried
  With XSPICE devices in, ngspice sets trtol to 1 and the run uses 3, since 7
  had stopped with 'timestep too small' in the bias's HBT (Sparse, cells of an
  earlier commit). With KLU and the step above, 7 ran to the end at tt, ss
  and ff by hand, for 1,032 CPU-seconds against 1,356 for 3 at tt (side by
  side): the 30 cycles before the step within 6 ps (the lock figure -135.8
  against -135.7 ps mean), the step's response within 23 ps (7.6 ps rms),
  the acquisition within 70 ps (35 ps rms) of errors up to 1.4 ns; 5 cost
  1,000 against 1,188. In the clean-clone run at b747ddf the settling run
  with 7 stopped at tt at 2.02 us, after the step, with 'timestep too small'
  in xbias.xq2; its deck differed from the hand run's only in the fit's
  eighth digit and the sign-off header's seed and bond-pad lines. trtol 7
  hangs on such details: the run is back at 3.

Ten cycles with 10 ps steps (bench loop)
  A 10 ps largest step in place of 6 ps cut the ten cycles from 21,274 to
  12,786 time points at tt. The ring then runs about 0.2 % slow, so the
  phase error after ten cycles falls from 518 to 331 ps where the 6 ps run
  went from 492 to 127 ps. The run's figures are a count, a sign and a power,
  and by hand from the decks of the clean-clone run at ef5e7e2 they came out
  the same at every corner: 320 cycles, a charge that opposes the starting
  error, and 45.645 / 47.428 / 46.279 mW at tt / ss / ff against 45.630 /
  47.420 / 46.251 mW (schematic). The ten cycles run at 10 ps.

Ten cycles' start (bench loop)
  The divider was released at 12 ns, 8.6 ns after the second of the reference
  pulses that loaded the mode flip-flops. It is released at 3 ns now, without
  those pulses, which went with the flip-flops.

A leaner phase generator
  The settling run's deck at tt with nonoverlap's four mode flip-flops taken
  out cost 1,234 CPU-seconds against 1,355 side by side on a copy. The logic
  now registers the mode and preset select at the reference's falling edge
  and the flip-flops are gone (Phase generator without mode flip-flops). In
  the loop bench at tt the settling run then took 1,157 CPU-seconds and the
  ten cycles 629, against 1,207 and 638 in the clean-clone run at eb6cab3,
  within this machine's spread.

The noise bench's search ran long points (bench noise)
  The noise bench searched the bands on its own frequency decks, each point
  eight periods at 0.8 of the slowest band seen, with no early stop; a point
  cost 11 to 16 CPU-seconds at tt against 5 to 8 for the other benches'
  oscillator decks. The search now runs on those (oscbench.measure_bands),
  and the lock voltage's two ends and the gain stay on the noise decks. By
  hand at tt the six search points took 40 CPU-seconds against 81, and
  noise.jitter_ps came out 10.78 ps against 10.89 ps (schematic, an
  estimate): band 25's vmid frequency is now read over three periods on the
  oscillator deck.

Band searches asked six bands (loop, standby, noise)
  The benches found the band of the calibration's search by running that
  binary search on the transistor ring, six bands at vmid for each target.
  On a bank whose frequency rises with the code, a walk gives the same band
  (tests/test_tuning.py): from one band's frequency a jump by the bank's mean
  step, then one band at a time (tuning.band_walk). The loop bench at tt
  (signoff sim by hand on ef5e7e2 with the walk, schematic) asked bands 27,
  24 and 25 against 16, 24, 28, 26 and 25, and picked band
  25 as before.

A first point ran past its last edge (every oscillator bench), tried
  The first point of a deck stops first at 8 periods of 0.9 of band_guess
  and then at 0.75 of it, so it ran 17 to 25 % past its last edge at tt. A
  ladder of eight early stops (1.15 down to 0.65 of band_guess) took 2 to 8 %
  less CPU for a deck of three points by hand at tt, ss and ff, with the
  first point's frequency within 130 ppm. In the clean-clone run at edc32ff,
  where the points at 105 C also take the nodeset, bands 28 (vco) and 30
  (blocks) at ss stopped with 'timestep too small' in a cml_div4 HBT after
  their third early stop, and every point of those decks read no supply
  current; the same deck with the two stops of before, or without the
  nodeset, ran. The first point keeps its two early stops.

The sampler's ripple run at reltol 1e-4 (bench sampler)
  The run took 2,923 time points at reltol 1e-4 and 1,103 at 1e-3 (96 and
  42 CPU-seconds side by side at tt). With the detector started idle (the
  phase generator without mode flip-flops, doc/design_notes/nonoverlap.rst),
  the decks of three mismatch samples of the clean-clone run at ef5e7e2
  (tt 1 and 3, ss 5) read 73.6, 28.6 and 33.4 uV of 50 MHz ripple at 1e-4
  and 2.2, 88.9 and 74.6 uV at 1e-3 (schematic, by hand): at either
  tolerance the reading sits on the run's numerical floor, -66 dBc or less
  at tt with the first sample's gain, over 30 dB under the row's -35 dBc.
  The run uses 1e-3.

A shorter settling run, tried
  With the run after the phase step ending once the loop's equations have
  settled within 5 % (no margin) in place of 1.2 times that, the loop bench
  at tt (signoff sim by hand on ef5e7e2 with this margin, the band walk
  and the 10 ps ten cycles, schematic) gave lock_phase_ps
  60.50 against 36.86: the figure is read over the
  run's last 30 cycles, which then hold more of the step's tail. The margin
  stays at 1.2.

Gear integration in the settling run, tried
  The first 300 ns of the settling run at tt (by hand on the deck of the
  clean-clone run at ef5e7e2, schematic) took 6,770 time points with
  ngspice's gear method (order 2) against 4,816 with trap, and more CPU. The
  run stays on trap.

Bench blocks without vmid on bands no target lies on, tried
  The loop's rows read each band only where one of the five targets lies
  between vlo and vhi on it, 16 to 19 bands of 32 at each corner in the
  clean-clone run at ef5e7e2, so running only those at vmid would save 13 to
  16 points a corner. The real-number model's cold start still needs every
  band's vmid frequency: with the run's own curves and vmid taken on the
  chord for the 14 bands at tt that reach no target, the model's calibration
  chose trim 5 in place of 4 for M = 7 and locked M = 8 1.6 us later
  (19.01 against 17.43 us). Every band runs at vmid.
