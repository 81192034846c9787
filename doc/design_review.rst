Design review
=============

The plan was reviewed before any design work, by reading the specification and
the plan and working concrete cases through them by hand calculation; no circuit
was simulated in the review. A second reading of the plan added cases S1 to S5.
Each finding is kept here with the test or run that covers it. Where that test
comes with a part not built yet (the layout), the row says so, and the part
stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - R1
     - ff, band 0 at vlo: the ring runs 1.23-1.25 times fast, so band 0 starts
       above 1.6 GHz; at ss the top band misses 3.2 GHz once the ring's real
       loads are on it
     - blocks band_low and band_high
     - typical span 1.25-4.3 GHz measured with the three real loads on the
       ring (bank ratio about 3)
     - bench vco (rows band_low, band_high, band_overlap) at tt, ss and ff,
       with cml_div4, cml_buf and cml2cmos on the ring; make crossings
       (vco_ends at band 0 and 31, doc/runs/crossings.rst): 0.96-1.46 GHz and
       3.86-5.14 GHz at the four crossings, each fed the bias's own current.
   * - R2
     - ss, M = 8: band 31 reaches 3.2 GHz only above vmid, so a search that
       decides at vmid ends in cal_fail; keeping the bit on a low count can
       leave the band a whole step low
     - blocks cold_start at ss and ff
     - preset vmid on every search entry; count band b+1 after the binary
       search and keep the nearer; the trim's counts check that the target
       lies in the band, else move one band; acquisition timeout 16 us with
       one retry
     - logic bench (model ring scaled 0.80, 1.23 and 0.70; targets across
       band edges in 0.1 % steps; M changed while locked), row logic_bench.
       The loop and standby benches' band search follows the same rule on the
       transistor ring.
   * - R3
     - tt, 3.2 GHz, replica-loaded ring tuned over 0.5-1.5 times its current:
       Kvco/N is five times the design value and the bandwidth exceeds 4 MHz
     - blocks bandwidth_max
     - fine range 15-25 % of f over the control window, tuning a share of the
       current at constant swing; stage gain of 2 or more at the slowest
       point, hot
     - bench vco prints Kvco/N at each band's lock voltage; bench blocks
       prints the trim code that the rule picks for every band and N
   * - R4
     - ff, lock point 0.6 V above vmid on a flattening curve: loop gain 0.56
       of nominal, 1.04 MHz, PM 46 deg
     - risks bandwidth_min, phase_margin, standby_relock
     - the true tolerance stated; slope measured where the loop locks
       (vmid +- 0.4 V); presets from the bias, buffered; log-spaced trim;
       every band, N and corner judged at the code the rule picks and at the
       local slope over the whole lock range
     - bench blocks (rows bandwidth_min, bandwidth_max, phase_margin) at every
       corner, through model/loop.py
   * - R5
     - tt, trim counts at vlo and vhi after 0.3 us: a passive preset leaves
       vctrl short of its value behind 14 kOhm, so the trim lands 1.2-1.7 times
       high
     - costs margin on bandwidth_max
     - presets through unity-gain followers (<= 1 kOhm) in the bias, and preset
       switches on both vctrl and C1's node
     - bias unit bench (settling into 30 pF behind 200 Ohm); the model's
       count windows start from the measured presets (bench blocks, cold
       start)
   * - R6
     - tt, M = 8, cold start: CsB still holds vmid when ping-pong starts, so
       its first share steps vctrl by 0.24 V and the late flag fires
     - risks cold_start, standby_relock
     - in transparent mode both share switches are closed; in standby each Cs
       is held at vctrl by the pump's buffer
     - sampler unit bench (modes); the model's assertion that no Cs joins
       more than 20 mV away (every model run); the settling run's handover
       under the logic, row handover_step
   * - R7
     - fdiv stops in standby, the 64-cycle test declares loss of lock, and
       re-calibration runs with the ring off
     - blocks standby_relock
     - standby clears lock and disarms loss of lock; nothing re-calibrates
       from standby or wake; tspc_div released in the state that cancels its
       latency
     - logic bench (standby and wake with auto re-calibrate on, M = 4 and 8,
       the four cml_div4 phases the model offers, not 16) and bench standby
       (relock worst over M = 4..8 and the four phases; row standby_relock
       pending on the extracted leakage)
   * - R8
     - near lock, a reference-clocked counter aliases fdiv; a 1 ns pulse can't
       be seen at 10 ns resolution; fdiv flops with synchronous reset stay
       unknown while tspc_div is held
     - risks the logic rows and slack
     - fdiv-clocked counter with asynchronous reset, read through a
       handshake; the late flag made in the pfd and taken at the falling
       reference edge; ref and fdiv timed as asynchronous clocks
     - pfd unit bench (late flag); bench logic: the Icarus reset test with
       fdiv stopped (row logic_reset) and known-answer counts at 50, 98.4,
       300 and 350 MHz
   * - R9
     - the all-transistor loop at 3.2 GHz needs 6-8x10^5 steps: about an hour a
       corner
     - blocks the lock rows' runs
     - the specification's two-run form from the start; the all-transistor
       settling run is a make target (make loop-full) whose result is recorded
     - bench loop; doc/runs/ records make loop-full; .ci/run prints each
       bench's wall time
   * - R10
     - loop gain taken with Kvco in rad/s/V gives fc 4.4 MHz and PM 27 deg
     - none (not a fault)
     - the detector's 1/2pi and the oscillator's 2pi cancel: G = Icp Kvco Z /
       (N s), Kvco in Hz/V
     - tests/test_loop_model.py: the known answer (40 uA, 14 kOhm,
       13.3 MHz/V, fc about 1.2 MHz) fails a 2 pi slip either way
   * - S1
     - the late flag saw only late feedback: with fdiv 4 ns early both UP and
       DN are low 1 ns after the reference edge, so a loop slipping from the
       fast side is declared locked
     - blocks lock detection
     - the flag is set when UP or DN is still high 1 ns after its own rising
       edge, so an error of either sign over about 1 ns is seen
     - pfd unit bench and the blocks bench's flag cases (fdiv 4 ns, 1.3 ns,
       0.7 ns and 0.5 ns late and early, and in lock); logic bench case S1,
       lock and loss of lock with leading and lagging errors
   * - S2
     - M written during standby: frozen codes wake in the 3.2 GHz band, which
       can't reach 1.6 GHz; lock is never declared and nothing times out
     - blocks a normal use (speed change while gated)
     - an M write in standby is remembered and the wake runs steps 2 to 4
       after the ring restarts
     - logic bench case S2 (row logic_bench)
   * - S3
     - the lock window opens and closes on ref edges that coincide with fdiv
       edges in lock, so the fdiv count can read 63, 64 or 65
     - risks false loss of lock
     - the window opens and closes on the reference's falling edge, half a
       cycle from locked fdiv edges
     - logic bench sweep of ref-to-fdiv skew with jitter (row logic_bench);
       the fault logic_sync_rising_edge breaks it
   * - S4
     - calibrated at -40 C, used at 105 C: nothing budgets the ring's drift
       against the control range left after calibration
     - risks lock in service
     - the ring runs 4-5 % faster hot than cold; a band chosen hot locks
       high when cold, and the fine range must hold that
     - make drift (doc/runs/drift.rst, at f423bc8): all 30 cases lock
       inside 0.9-2.4 V, least margin 0.132 V (ss, M = 5, chosen at 105 C,
       used at -40 C); the ff cases at 105 C run since cml_div4's keep-alive
       resistors
   * - S5
     - the detector sits in standby with UP latched, so an early first edge
       after wake becomes a whole-cycle error
     - risks standby_relock
     - the pfd has a reset input (rst) that holds it through standby; the
       logic releases it on the reference's falling edge before the first
       aligned edge pair
     - pfd unit bench (rst holds UP and DN low); logic bench case S5; bench
       standby, relock worst over cml_div4's four starting phases

Review of the first loop
------------------------

The landed first loop was read as a design review (netlists, design notes,
bench code, the sign-off run's logs), with no new simulation in the review
itself. Its cases are kept here as L1 to L6, each with the fix and the test or
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - L1
     - the pump's net charge for equal UP and DN pulses follows its output
       (-2.1 to +3.8 fC over 0.9-2.4 V at tt, +5.5 fC at ss), a static offset
       of up to 121 ps near vhi
     - lock at ss near the window's top; spur_ref margin
     - each switch pair is driven by two cross-coupled nands of equal size, so
       both ends of a switch's on-time are rising edges of equal gates,
       whatever the output; the worst offset fell to 7.5 ps (tt), 13.1 ps
       (ss), 11.6 ps (ff) in hand runs of the pump bench
     - bench pump, row pump_offset (at most 20 ps over 0.9 V, vlo, vmid, vhi
       and 2.4 V) at every corner; the fault cp_twin_nand_weak moves it to
       112 ps
   * - L2
     - clkcmos at 3.2 GHz: duty 21-55 %, 29 % at ss, and no row reads it
     - a specified output fails
     - cml2cmos rebuilt: an HBT pre-amplifier with a level shift, AC-coupled
       sg13_lv inverters biased at a replica's trip point, and a duty loop on
       the output's average; 48-49 % in its unit bench at tt, ss, ff
     - bench vco, rows clkcmos_duty (within 5 % of 50 %) and clkcmos_edge
       (20-80 % at most 60 ps), read 30 ns into one long point at the band
       nearest 3.2 GHz with the fabric's load (20 fF and two clock-tree
       buffers)
   * - L3
     - the sign-off run oversubscribes the machine (43 ngspice processes on
       8 cores) and repeats the oscillator sweep: 54 minutes and 345
       CPU-minutes with three benches
     - CI time; no room for the benches still to come
     - every simulator launch takes one of the machine's core slots (a file
       lock each), so benches side by side never run more simulators than
       cores; each oscillator point starts from a nodeset and reads every
       whole period after three; one ten-cycle run; the settling run ends once
       the step's response has settled (length from the loop's equations)
     - .ci/run prints wall and CPU time by bench and for the whole run. The
       clean-clone run at f423bc8, with every bench and all three corners of
       the loop, took 330 CPU-minutes and 53 minutes on 8 cores (345 and 54
       before, with three benches in place of eight); the loop bench alone
       took 131. A second round (oscillator points that stop at their last
       edge, KLU for the loop's two long runs, bench pumpdet apart from
       bench pump; doc/design_notes/cost.rst) brought the clean-clone run at
       eb6cab3 to 279 CPU-minutes and 42 minutes, the loop bench to 100. A
       third round (ten cycles at a 10 ps step, the sampler's ripple run at
       reltol 1e-3, band searches that walk, nonoverlap without its mode
       flip-flops) cut the ten cycles' time points by 40 % and the ripple
       run's CPU by half by hand, but the clean-clone run at 6abd708 took 271
       CPU-minutes and 39 minutes, on a machine that ran the same settling
       run 9 % slower than at ef5e7e2 (263 CPU-minutes). The budget of 200
       CPU-minutes is not met after three recorded attempts (signoff/pending,
       run_cost; doc/attempts/run_cost_1.rst to run_cost_3.rst)
   * - L4
     - standby leakage into the held filter at ss, 105 C: 120 pA at 0.9 V,
       104 pA at vlo, before extraction
     - the drawn cell's leakage row; standby_relock margin
     - the leakage was the PMOS junctions on vctrl and c1n into the vdd well:
       those devices sit in their own n-well, tied to out (held at vctrl by the
       pump's buffer) in standby, and the preset T's middle node is held at
       out; 5.1 pA at vlo at ss, 8.5 pA at ff and 105 C (bench standby in
       the clean-clone run at f423bc8, schematic). The bench first
       stopped at ff and 105 C in its oscillator decks: cml_div4's latch
       emitters floated while their clock transistor was off, and keep-alive
       resistors now hold them (doc/design_notes/cml.rst)
     - bench standby (105 C at every corner), row standby_leak (at most
       100 pA over vlo, vmid, vhi); the fast-hot crossing by make crossings
       (doc/runs/crossings.rst)
   * - L5
     - spur_ref scored as met from the schematic pump and sampler
     - a binding row reported met that was not measured as specified
     - the loop bench prints the schematic figure as
       spur_100m_schematic_dbc; spur_ref stays pending until the extracted
       cell stands in the loop run. standby_relock is held the same way
       (relock_schematic_us), since its row reads the extracted leakage
     - signoff/pending rows spur_ref and standby_relock
   * - L6
     - (a) detector and pump never run together at ff; (b) samp_level lost the
       pump's current while idle; (c) the transparent to ping-pong handover
       never ran in a loop; (d) Cs and Ron assumed; (e) HBT V_CE near 1.5 V
       and AC-coupled 1.2 V gates kicked at standby entry; (f) late flag
       slow at ss, tspc_div's top clock not run at ff
     - margin
     - (a) the real pfd drives the real pump, errors of +-5 to +-50 ps;
       (b) rerun with the new pump: the loss is not the pump's (its currents
       go to the dummy while idle) and is listed in doc/design_notes/cp.rst;
       (c) the settling run takes its modes from the RTL through d_cosim;
       (d) measured from the cell (leakmeas.sampling_caps) and used by the
       loop's equations and the model; (e) V_CE at most 1.23 V in cml2cmos
       and 1.32 V in cml_buf with ring-like drive at ff, gates within
       0.18-0.91 V through standby and wake; (f) the late flag's delay line is
       an rppd-cap_cmim RC, setting at 0.8-1.3 ns; tspc_div exact at
       1.38-1.45 GHz at ff and ss
     - (a) bench pumpdet rows pump_linearity, pump_dead_zone,
       pump_detector_offset; (c) bench loop row handover_step (at most
       20 mV); (d) benches blocks and loop; (e) cml2cmos_tb, cml_buf_tb;
       (f) row late_either_sign (0.7 ns clear, 1.3 ns set, both signs),
       tspc_div_ff

Review of the corners
---------------------

The landed logic, model and corners were read as a design review against the
decks and logs of a clean-clone sign-off run. Its cases are kept here with
the fix and the test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - C1
     - the bias cut v2i's current in standby, so v2i's gate filters (about
       50 kOhm and 1.35 pF) restarted from zero at every wake; at tt, when
       the divider was released 200 ns after sb fell, the tuning currents
       were 4 uA against 129 and 22 uA and the ring did not oscillate, and
       it was 2,000 ppm low after 1 us; the model started the ring on
       frequency 2 ns after sb fell, so its relock (1.53 us printed) would
       have been about 2.5 us
     - blocks standby_relock
     - the bias and v2i stay on in standby and the ring stops at the sources
       of its tails, with 1:12 replicas of the switches in the tuning
       diodes; v2i's mirror gate and cascode have their own branches in the
       bias, since the outputs that wake with sb kicked the shared gate by
       109 mV; an always-on bleeder holds each bank switch's drain, since
       the nodes falling from vdd at wake pushed the off plates 0.19 V below
       vss for microseconds (43-76 ppm slow at the release on transistors);
       the model's ring follows the wake measured at each corner;
       WAKE_WAIT stays 20 cycles (at 10, a filtered node was still 33 uV off
       at ss)
     - bench standby at tt, ss and ff, 105 C: rows wake_error (at most
       1,000 ppm at the release) and wake_step, and the model's relock with
       the measured wake; make wake (doc/runs/wake.rst), the whole wake on
       transistors
   * - P4
     - keeping only the tuning bias charged does not give 1,000 ppm at the
       release: a filtered share restarted from zero needs about 11 us, and
       1,000 ppm held on a capacitor is about 0.23 mV on a mirror gate,
       which leakage loses well within 10 ms
     - blocks standby_relock
     - nothing in the tuning path is restarted or left floating: every
       filtered reference of the tails stays driven in standby, and the
       switches sit after the filters, at the tails' sources
     - row wake_step: the largest move of v2i's ibf and pf0 and the bias's
       vgv and vpcd from standby to the release, at most 0.023 mV (a tenth of
       0.23 mV) at tt, ss and ff, 105 C
   * - P5
     - the ring with its loads costs 1.6-2.3 CPU-seconds a simulated
       nanosecond, so a transistor wake to the release at every corner does
       not fit CI
     - run cost
     - bench standby runs bias, v2i and the ring held still (its first
       stage's bases joined), which takes nanosecond steps, and turns the
       tails' currents into frequency with the ring's sensitivities from
       three 15 ns oscillator points at the held band; the whole wake on
       transistors is make wake, outside CI
     - bench standby's cost line; doc/runs/wake.rst sets the whole wake
       against the cheap estimate at tt, ss and ff
   * - C2
     - the first fdiv edge after wake comes one divider clock after the
       release, while the detector is still in reset, so the next edge pair
       is 2.5 ns apart at M = 4 and the first lock window fails
     - costs standby_relock margin
     - not built: a chain held as a whole and released on a rising reference
       edge put the first compared edge at -668 to +664 ps at tt and at
       -808 ps (late flag set) at M = 4 and ff, and its hold devices in
       cml_div4 left the oscillator decks at ff without an operating point;
       the chain's latency (1.5 to 1.8 ns at tt, a third more or less over
       the corners) is wider than half a ring period, so a fixed delay
       cannot centre it (P3, C6(c))
     - signoff/pending, row divider_release
   * - C3
     - the model at ss and ff takes the detector's reset pulse, the late
       threshold, the divider's delay, the reference skew, the pump's offset
       charge, the preset resistance and the standby leakage from fixed
       values; bench noise takes Cs and Ron from the plan
     - model rows at ss and ff partly typical
     - each measured in the bench that runs the model, at its corner: a
       detector run (two detectors, a ladder of errors of either sign), one
       tspc_div, bias and sampler in preset at 10 kHz, bench pump's deck at
       the presets, and the standby leakage run (benches/modelmeas.py,
       pll.model_blocks); the parameter set is refused if any is missing;
       bench noise measures Cs and Ron as bench blocks does. The ring's wake
       and the divider's hold and release stay with their own runs
     - tests/test_modelmeas.py (known answers, garbled runs, two corners
       giving different sets); bench blocks by signoff sim at tt, ss and ff
       writes and logs model_CORNER.params, every measured value different
       from tt at ss and ff (at ss: reset pulse 371 ps, skew 151 ps,
       tspc_div 475 ps, preset 2,045 Ohm, offset charge +0.12 to +0.63 fC,
       against 266 ps, 113 ps, 342 ps, 1,496 Ohm and -0.27 to -0.03 fC at
       tt); doc/model.rst lists the three sets
   * - C4
     - bandwidth and phase margin judged at the code that the ratio of the
       measured pump currents picks, while the logic picks from its counts
       with limits made for a nominal pump (tt, M = 7, band 22: the model
       picks 4, bench blocks judged 5)
     - rows bandwidth_min, bandwidth_max, phase_margin judged off the logic
     - the logic's rule reproduced from its counts (tuning.rtl_trim); every
       band and N judged at each code that a count window can give on the
       measured curve, the ratio's code logged where it differs; bench loop
       and the standby's held codes take the code of the nearest counts
     - tests/test_trim_rule.py (the Python rule against the RTL in Icarus
       at each limit and one count over it); bench blocks by signoff sim at
       tt, ss and ff: bandwidth 1.731 to 2.392, 1.984 to 2.842 and 1.666 to
       2.136 MHz, phase margin 59.35, 58.48 and 56.93 degrees, all met; the
       ratio's code differs from the logic's in 0, 7 and 4 band and N pairs
       (the logic one code higher at ss, one lower at ff)
   * - C5
     - spur_100m_schematic_dbc comes from the settling run's behavioural
       ring, while the row reads the transistor loop run
     - spur_ref read from the wrong run
     - the ten-cycle run on transistors, at the trim code the logic picks,
       reads the ring's phase over its ten reference periods with its trend
       removed (measure.ring_spur_dbc); the settling run's figure is printed
       as spur_100m_settling_dbc. The ten cycles start 516 ps late, so the
       figure holds the correction's own pump packets and is pessimistic
     - tests/test_measure.py (a known 100 MHz modulation on a drifting
       ring within 1 dB, twice the modulation 6 dB up, short and garbled
       edges refused); bench loop at tt (signoff sim): -43.41 dBc on
       transistors against -69.25 dBc from the settling run. The row stays
       on signoff/pending (spur_ref) until the extracted cp_sampler stands
       in the ten-cycle run
   * - C6(a)
     - clkcmos_duty "at 3.2 GHz" read at 3.172 GHz at ss (band 29 at
       1.547 V, on the straight line between the window's ends)
     - a row read off its point
     - the band the search picks at vmid, the voltage for 3.2 GHz on its
       curve through 0.9 V, vlo, vmid, vhi and 2.4 V, one move along the
       local slope if the ring runs more than 0.3 % off, else the bench
       fails
     - bench vco at ss by signoff sim: band 29 at 1.626 V, 3.2011 GHz,
       duty 1.695 % from 50, edges 43.13 ps, rows met; by hand at tt band 25
       at 1.617 V, 3.2012 GHz, 1.125 % and 31.1 ps
   * - C6(b)
     - ngspice's "Too many iterations without convergence" passes the
       benches' error filter at ss and in the ten-cycle runs
     - a failed operating point could pass
     - the line fails a run unless the last stepping note before it is a
       completion and the analysis was only paused (ngspice keeps the
       message of the failed direct Newton and prints it at the next 'stop
       when' pause)
     - tests/test_spicerun_filter.py (the recovered form passes; an abort,
       a missing or failed stepping, a bare line and a line with no pause
       each fail); every log of benches blocks and loop at tt and of the
       oscillator decks at ss holds only the recovered form

Review of the layout
--------------------

The drawn cp_sampler, its extraction in the loop's benches and the records of
a clean-clone sign-off run were read as a design review. Its cases are kept
here with the fix and the test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - D1
     - bench blocks took the pump's gain, Cs and Ron from the schematics while
       the loop ran the drawn cell, which gives 1.65 times the schematic's
       charge for a 100 ps error at ss; at that gain the loop's equations put
       the bandwidth at ss at 4.75 MHz, and model_agreement was missed at ss
     - risks bandwidth_max; blocks model_agreement
     - benches/ladder.py: the real detector drives the extracted cp_sampler
       with fdiv 0, 5, 10, 25, 50, 100, 250 and 500 ps late and early in one
       run, and the net charge into vctrl and c1n is metered; the slope
       within 50 ps scales every code's DC current in the loop's equations
       and the model, Cs and Ron come from two steps of vctrl in the same
       run, and the charge that the pump's output node carries into the
       next cycle is read and modelled; make cellcheck runs the ladder on
       both views at tt, ss and ff
     - tests/test_ladder.py (a known slope and offset, a factor of two and
       a swapped sign refused, both orders, garbled and one-sided runs
       refused); benches blocks and loop at tt, ss and ff (README). With
       the drawn gain bandwidth_max is missed at ss (4.970 MHz on the cell
       before its phase lines were shielded) and stands on signoff/pending,
       since the trim still aims at the schematic pump's DC current
   * - D2
     - the pump's rows judged a schematic whose pulse path carries a tenth
       of the drawing's wire; the level shifters' rising and falling delays
       differ by about 400 ps, so the stretch follows the pulse's width
     - risks pump_offset and the loop's gain
     - not fixed: five symmetric pulse paths kept their edges within 10 to
       75 ps of each other on the schematic, but none passed 330 ps at ss,
       because a thick-oxide NMOS with 1.2 V on its gate is too weak for the
       3.3 V nodes; read inside the drawn cell the present pump gave
       pump_offset 50.04 ps at tt and 579.18 ps at ss (row 20 ps); the next
       design moves the level shift to the detector's inputs
     - benches/unit/cp_edges.sp (each edge's delay to its switch gate);
       signoff/pending, pump_drawn, with the drawn pump's figures; benches
       pump and pumpdet still read the schematic
   * - D3
     - spur_ref was read from the ten cycles that start 0.5 ns late for
       lock_count and lock_sign, so it held each cycle's correction, not the
       locked ripple
     - a binding row read off its point
     - a transistor run started in lock from the settling run's end (held
       nodes moved onto the transistor ring's own lock voltage, feedback at
       the measured offset), eight cycles settled, then ten whole periods,
       read with the trend and the half-rate tone fitted beside the 100 MHz
       one; the late start keeps lock_count and lock_sign and prints its
       spur as spur_100m_late_start_dbc; the free ring with the reference's
       breakpoints prints the method's floor, spur_100m_floor_dbc
     - tests/test_spur_lock.py, tests/test_measure.py; bench loop at tt, ss
       and ff (README); make spur-step repeats the run at half the largest
       step: the figure moved by 1.79, 1.03 and 8.07 dB at tt, ss and ff
       (doc/runs/spur_step_*.txt), so the step check stands on
       signoff/pending (spur_step)
   * - D4
     - standby_relock was shown as met while the divider is not realigned
       after the wake (first compared error at M = 4 past the late
       threshold)
     - a binding row read without its condition
     - bench standby prints the row's figure only when every wake case's
       first compared error lies within half a ring period; otherwise the
       relock time is printed as relock_unaligned_us and the row stands on
       signoff/pending with divider_release's reason
     - tests/test_extracted_view.py (the figure's name from view and
       alignment, 200 ps judged at M = 4 and M = 8 in both orders, a wake
       without cases refused); bench standby at tt, ss and ff
   * - D5
     - the cost figures were read from runs beside other work
     - misstates run_cost
     - cost figures come from a clean-clone run alone on the machine; make
       test prints the load average before and after the run, so a loaded
       run shows as one
     - the clean-clone run's cost lines (README, run_cost on
       signoff/pending)
   * - D6
     - the drawn cell added a systematic half-rate spur, 13 to 20 dB over
       the schematic's, with the five mismatch samples at tt within 1.7 dB
     - margin of spur_half and its stretch
     - the phase lines coupled into one another by up to 13 fF and into
       pre, sbh and nwh by up to 8.7 fF, unequally in the two paths, and
       only path B's risers crossed vctrl's tracks: the eight phase lines
       now take every other track of the top channel with vss between them,
       vctrl's tracks run past both paths alike, and the phase generator's
       wire-driving stages are larger (the swap ends 2.02 ns before UP at
       ss, against 0.81 ns)
     - bench sampler at tt, ss and ff, five samples and one without
       mismatch (spur_50m_nominal_dbc): worst of five -58.93, -63.54 and
       -58.08 dBc against the schematic's -59.4, -65.9 and -59.3 (signoff sim
       by hand, cp_sampler extracted); tests/test_sampler.py; make cellcheck
       CORNER=ss

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - L1
     - phase margin judged without the tuning path's 5-6 ns delay
     - phase_margin at ss
     - delay measured and in the equations and model; row pending after
       four attempts (a longer reset pulse met it but slowed the relock)
     - bench blocks (tuning_delay_ns); tests/test_tunestep.py
   * - L2
     - spur_ref documented to 0.01 dB, unsettled
     - documents only
     - tables say it moved up to 8 dB
     - make spur-step (spur_step, pending)
