Design review
=============

The plan was reviewed before any design work, by reading the specification and
the plan and working concrete cases through them by hand calculation; no circuit
was simulated in the review. A second reading of the plan added cases S1 to S5.
Each finding is kept here with the test or run that covers it. Where that test
comes with a part not built yet (the logic, the real-number model, the corners,
the layout), the row says so, and the part stands in signoff/pending.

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
       with cml_div4, cml_buf and cml2cmos on the ring. The crossings
       (slow-cold, fast-hot-low-supply) are not run yet: they come with the
       corners.
   * - R2
     - ss, M = 8: band 31 reaches 3.2 GHz only above vmid, so a search that
       decides at vmid ends in cal_fail; keeping the bit on a low count can
       leave the band a whole step low
     - blocks cold_start at ss and ff
     - preset vmid on every search entry; count band b+1 after the binary
       search and keep the nearer; the trim's counts check that the target
       lies in the band, else move one band; acquisition timeout 16 us with
       one retry
     - logic bench (model ring scaled 0.80, 1.23 and 0.70; every band edge in
       0.1 % steps; M changed while locked): comes with the logic. The loop
       bench's band search follows the same rule on the transistor ring.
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
     - bias unit bench (settling into 30 pF behind 200 Ohm); the count windows'
       log of vctrl comes with the logic and the model
   * - R6
     - tt, M = 8, cold start: CsB still holds vmid when ping-pong starts, so
       its first share steps vctrl by 0.24 V and the late flag fires
     - risks cold_start, standby_relock
     - in transparent mode both share switches are closed; in standby each Cs
       is held at vctrl by the pump's buffer
     - sampler unit bench (modes); the handover and wake runs (phase within
       100 ps, no flag) come with the model and the logic
   * - R7
     - fdiv stops in standby, the 64-cycle test declares loss of lock, and
       re-calibration runs with the ring off
     - blocks standby_relock
     - standby clears lock and disarms loss of lock; nothing re-calibrates
       from standby or wake; tspc_div released in the state that cancels its
       latency
     - logic bench (standby and wake, M = 4 and 8, 16 ring phases) and row
       standby_relock: come with the logic and the model
   * - R8
     - near lock, a reference-clocked counter aliases fdiv; a 1 ns pulse can't
       be seen at 10 ns resolution; fdiv flops with synchronous reset stay
       unknown while tspc_div is held
     - risks the logic rows and slack
     - fdiv-clocked counter with asynchronous reset, read through a
       handshake; the late flag made in the pfd and taken at the falling
       reference edge; ref and fdiv timed as asynchronous clocks
     - pfd unit bench (late flag); the Icarus reset test and the count cases
       come with the logic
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
     - pfd unit bench and the blocks bench's flag cases (fdiv 4 ns late and
       early, 0.5 ns either way, in lock); lock and loss of lock with leading
       and lagging errors come with the logic
   * - S2
     - M written during standby: frozen codes wake in the 3.2 GHz band, which
       can't reach 1.6 GHz; lock is never declared and nothing times out
     - blocks a normal use (speed change while gated)
     - not built yet: an M write in standby is remembered and runs steps 2 to
       4 after the ring restarts; every wake has a timeout that sets loss of
       lock and re-calibrates when enabled
     - logic bench case: comes with the logic (pending)
   * - S3
     - the lock window opens and closes on ref edges that coincide with fdiv
       edges in lock, so the fdiv count can read 63, 64 or 65
     - risks false loss of lock
     - not built yet: open and close the window on the reference's falling
       edge, half a cycle from locked fdiv edges
     - logic bench sweep of ref-to-fdiv skew with jitter: comes with the logic
       (pending)
   * - S4
     - calibrated at -40 C, used at 105 C: nothing budgets the ring's drift
       against the control range left after calibration
     - risks lock in service
     - not built yet: budget the drift (about 240 ppm/K at the planned fine
       range) and a bench that keeps each extreme's codes and checks vctrl at
       the other
     - a drift bench over M and corners: comes with the corners (pending)
   * - S5
     - the detector sits in standby with UP latched, so an early first edge
       after wake becomes a whole-cycle error
     - risks standby_relock
     - the pfd has a reset input (rst) that holds it through standby; the
       logic releases it on the reference's falling edge before the first
       aligned edge pair
     - pfd unit bench (rst holds UP and DN low); relock worst over cml_div4's
       starting phases comes with the model and the logic (pending)
