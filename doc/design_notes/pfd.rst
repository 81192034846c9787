pfd and tspc_div
================

Design notes for cells/pfd.sch (phase-frequency detector, reference input buffer, late flag)
and cells/tspc_div.sch (TSPC divide by M = 4..8 with synchronous hold), both 1.2 V logic on
sg13_lv. Benches: benches/unit/pfd_late.sp (late flag for both signs, standby and its release,
reset pulse, refin to ref, power), benches/unit/pfd_dz.sp (net UP minus DN against phase error,
-2 to +2 ns), benches/unit/tspc_div_m.sp (each M at 1.35 GHz, hold and release latency, power).

pfd
---
Each side is a dynamic edge flip-flop with D = 1. Node x is armed (charged) while the side's
input is low and the reset is off; the rising input edge discharges y through the series pair
(input, x), and the output inverter gives up (or dn) = !y. The reset pulls x low (r) and y high
(rb). x stays low until the input has fallen again, so releasing the reset while an input is
still high makes no pulse; this is also what makes ``rst`` (standby) release clean. Weak
long-channel keepers hold y between edges.

Reset loop: g = !(up dn), g1 = !g, rb = !(g1 | rst), r = !(g !rst): five stages from the second
edge to the outputs falling, which keeps both outputs at full swing for 240 ps at tt (no dead
zone). ``rst`` = 1 holds r high and rb low, so up = dn = 0.

refin passes two inverters to the detector (ri1, ri3) and fdiv two equal ones (fi1, fi2); ref for
the other blocks comes from ri1 through ri2. Dummy inverters on fdb and fp give the fdiv path the
same loads as the ref path.

late: each output goes through a minimum inverter into the late line, an inverter that drives
about 35 kOhm of rppd into 21 fF of cap_cmim, then four minimum inverters; s = (up and up
delayed) or (dn and dn delayed) sets a NOR latch. A falling-edge
master-slave flip-flop clocked by the detector's ref takes the latch at the next falling edge of
ref and holds late for that reference cycle; a pulse from two to five inverter delays after that
edge (clr = !c2 !c5) then clears the latch. The flag is undefined until the first falling ref
edge after power-up (it starts high at ff from the DC point).

tspc_div
--------
Four TSPC positive-edge flip-flops (nine transistors each) in a shift register q0 > q1 > q2 > q3.
q0's input is the complement of one tap (a Johnson count of 2k) or the NOR of two adjacent taps
(2k - 1): M = 4: !q1; 5: !(q1 | q2); 6: !q2; 7: !(q2 | q3); 8: !q3. One AOI222 with static
selects (a = !s2 !s1, b = !s2 (s1 | s0), c = s2 | s1 s0) makes the complement of the chosen taps,
and d0b = !(tapb !hold) goes to q0's flip-flop, whose stage-3 node is q0 itself. Codes 5 to 7
give M = 8. fdiv is q0 through two inverters; its duty is 2/M, only its rising edge is used.

Hold and release latency: hold = 1 forces d0 = 0, so four clk edges after hold rises the register
is all zero and stays there (fdiv low). From all zero the first clk edge that sees hold = 0 loads
q0 = 1 for every M, so **fdiv rises on that first clk edge** (latency one clk edge plus the
clk-to-fdiv delay: 342 ps at tt, 475 ps at ss, 254 ps at ff, measured from mid-swing of the clk
source) and then every M edges. Released on a reference edge, the divider is realigned as if an
fdiv edge had come on the first clk edge after it. hold must be low a little before that edge
(through one NAND into the first stage; setup not measured).

Wire loads: 20 fF on the internal clock spine (ck), the one node of the divider that runs along
all four flip-flops; the other nodes get 2 to 5 fF from a floorplan of about 30 um x 15 um. If the
rule of 20 fF on divider nodes is meant for every node of tspc_div, this has to be rerun with it.

Results (first cut, schematic with wire estimates)
--------------------------------------------------
============================================ ========= ========= ========= ======================
figure                                       tt        ss        ff        deck
============================================ ========= ========= ========= ======================
reset pulse, locked (up / dn at 0.6 V)       246/239ps 339/329ps 181/176ps pfd_late
UP-DN linear through zero (no dead zone)     yes       yes       yes       pfd_dz (10 ps steps)
UP-DN slope, -2 to +2 ns                     1.00      1.00      1.00      pfd_dz
zero of UP-DN (static offset)                -7 ps     -10 ps    -5 ps     pfd_dz
late: lag 4 ns / lead 4 ns                   1 / 1     1 / 1     1 / 1     pfd_late
late: lag 0.5 / 0 / lead 0.5 ns              0 / 0 / 0 0 / 0 / 0 0 / 0 / 0 pfd_late
late clear / set, fdiv late (error, ns)      0.9 / 1.0 1.1 / 1.2 0.7 / 0.8 pumpmeas late
late clear / set, fdiv early (error, ns)     0.9 / 1.0 1.2 / 1.3 0.7 / 0.8 pumpmeas late
up, dn during rst and after its release      < 2 mV    < 2 mV    < 2 mV    pfd_late
refin to ref, rise / fall (0.6 V)            113/116ps 151/154ps  90/88ps  pfd_late
ref 10-90 % rise (20 fF)                     66 ps     107 ps    43 ps     pfd_late
pfd power, locked / 4 ns error               54/63 uW  48/55 uW  62/71 uW  pfd_late
tspc_div count at 1.35 GHz, M = 4..8         4..8      4..8      4..8      tspc_div_m
first fdiv rise after release (edge 1 +)     342 ps    475 ps    254 ps    tspc_div_m
fdiv during hold; q0..q3 held                0; 0      0; 0      0; 0      tspc_div_m
tspc_div power, M = 4 / M = 8                300/260uW 267/231uW 339/295uW tspc_div_m
tspc_div highest clk that counts right       2.2 GHz   1.6 GHz   not run   tspc_div_fmax
============================================ ========= ========= ========= ======================

The late threshold is the error at which UP (or DN) is still high a line delay after its edge.
UP is high for the error plus the reset pulse, and the reset pulse grows at ss as the line does,
so the two partly cancel. The figures above come from ``python3 benches/pumpmeas.py late``
(errors of 0.6 to 1.6 ns in steps of 0.1 ns, both signs, one detector a point); pfd_late checks
0.7 ns (clear) and 1.3 ns (set) for both signs. Up and dn overshoot vddl by about 60 mV for
some 50 ps as y rises at reset (gate-drain coupling of the output inverter).

Failures on the way
-------------------
fdiv held high (tspc_div_m, tt, first run)
  The output buffer had three inverters, so fdiv was !q0: high during hold and inverted after.
  Fix: two inverters (0.5/1 um then 2/4 um, fan-out 4).

"device already exists" (pfd_late, tt)
  The NAND ``R`` named its devices MPRb, colliding with the inverter ``RB`` (MPRB); ngspice
  names are not case-sensitive. Fix: gate devices are named MP<gate>_a, MP<gate>_b.

Reset pulse 1.0 ns (pfd_late, tt, first cut)
  Four inverters of L = 0.5 um in the reset path, undersized reset gates, and the 1 ns line's
  first long-channel gate (about 14 fF) hung on up and dn. Fix: the 1 ns line is driven through
  a minimum inverter; rb comes straight from a NOR of g1 and rst (one stage less); output
  inverters 2/4 um, y pull-ups 3 um. A second try with one inverter of L = 0.3 um gave 330 ps;
  with L = 0.13 um the pulse is 240 ps at tt, 330 ps at ss, 170 ps at ff.

1 ns line at 8 ns, then 2.2 ns (pfd_dz, tt; a tuning deck for the line)
  Six inverters of L = 2 um took 1.5 to 2 ns each, so no error up to 2 ns set late. Five
  stages of L = 1 um gave 2.2 ns (each about 450 ps, delay going as L squared). Fix: five
  stages of L = 0.6 um: 0.98 ns from up to the delayed copy at tt, 1.39 ns at ss.

Detector settled on the other alias (pfd_dz, tt, first run)
  The deck started from the DC point, where up and dn sat half on; the first reset ate the
  fdiv edge, and for fdiv leading by 0.5 to 2 ns the detector then read ref as leading by
  8 to 9.5 ns (a tri-state detector keeps whichever state its first edge after a reset gives).
  The circuit was right; the bench was not. Fix: rst = 1 for the first nanosecond so the first
  pair of edges sets the state (pfd_dz), and in pfd_late each detector releases rst just before
  the edge that is to come first.

Time step too small (pfd_dz, tt, first run)
  Three of 31 points (dt = -0.05, -0.01, +0.05 ns) stopped near coincident edges with a 4 ps
  maximum step. With a 5 ps step and the shorter deck it did not recur; the cause was not
  pinned down.

Static offset of 35 ps (tuning deck, tt)
  ri1 drives ri2 (6 um) as well as ri3, and rp carries the late flip-flop's clocks, so the ref
  path was slower than fdiv's. Fix: dummy inverters on fdb (as ri2) and on fp; the zero of
  UP minus DN is now at dt = -7 ps (pfd_dz, tt).

Late threshold followed the corner (pumpmeas late)
  With five inverters of L = 0.6 um as the line, the flag stayed clear up to 0.8 ns and set
  at 0.9 ns at tt, set at 1.3 ns at ss (1.2 ns still clear) and at 0.7 ns at ff (0.6 ns
  clear), alike for both signs. The ss corner sat on the top of 0.7 to 1.3 ns and the ff
  corner set the flag at its bottom. Cause: a chain of long gates scales with the MOS corner
  (about +40 % at ss, -25 % at ff). Fix: most of the delay now comes from an RC of rppd
  (10 % either way over the corners, 170 ppm/K) and cap_cmim (10 % either way), and the
  inverters are of minimum length. 67 um of rppd was picked from a sweep of 60, 67 and 75 um
  on one detector at each corner (flag set at 0.9/1.1/0.7, 1.0/1.2/0.8 and 1.1/1.4/0.8 ns at
  tt/ss/ff for fdiv late). The fdiv early side at ss still sets at 1.3 ns, so the ss corner
  keeps no margin on that side. pfd_late at tt reads every case right, with the reset pulse
  (246/239 ps) and the power (54/63 uW) as before. pfd_late at ss and ff was not rerun.

Widths in pfd_dz at ss and ff were first divided by 1.2 V instead of the corner's vddl (slopes
0.95 and 1.05, powers 5 % off); the decks now divide by the measured supply, and the slopes above
are the corrected ones (the zero crossings do not change).

Not run
-------
Setup time of hold against clk (the decks release hold 245 ps before the edge); tspc_div_fmax at
ff; any run with the logic's real hold timing or with cml2cmos as the clock source.
