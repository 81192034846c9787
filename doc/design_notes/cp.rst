cp
==

Design notes of cells/cp.sch: what failed on the way, why, and the fix.
Decks are under benches/unit/ (cp_dc, cp_tran, cp_sbh) and run with
``python3 benches/rundeck.py DECK --corner C``.

A net named gnd is ngspice's ground
-----------------------------------
cp_dc, tt, first run: 2.39 mW from vdd with both currents in the dummy, and the DN
sink dead (its drain at 0 V). Cause: the dummy-side DN switch gate was named ``gnd``,
which ngspice ties to node 0; its driving inverter shorted vdd to ground and the switch
never turned on. Fix: the four switch gates are ``gup_o gup_d gdn_o gdn_d``.

Trim steps alternated between 12 % and 6 %
-------------------------------------------
cp_dc, tt: the t0 step gave x1.122 (aim 1.0968), t1 x1.187 (1.2030), t2 x1.420 (1.4472),
t3 x2.013 (2.0944); every code was still an exact product of the four. Cause: the
fraction devices are much narrower than their main devices (0.45 um against 4.6 um),
and a narrow sg13_hv device carries more (or less) than its width says; the diode-side
fractions sit behind a series switch. Fix: each fraction resized by its measured
efficiency (MNAB 0.363u, MN0B 1.84u, MPOB 5.72u, MPBB 11.29u). Steps now 8.9-10.4 %,
monotonic, 23.8 to 97.7 uA.

Cross-coupled level shifter swallowed a 250 ps pulse
----------------------------------------------------
cp_tran, tt: a 250 ps UP pulse moved the shifter's falling node only from 3.3 V to
1.67 V; no charge reached out. Cause: sg13_hv NMOS at a gate of 1.2 V gives about 150 uA
against the cross-coupled pull-up, and the node needs most of the pulse to flip. Fix:
a mirror shifter for up and dn: the 1.2 V input pulls a small PMOS diode, whose 3x
mirror drives the 3.3 V node; an NMOS on the complement pulls it down. No fight on
either edge.

Mirror shifter: the first edge came late
----------------------------------------
cp_tran, tt: the diode node idled at 2.84 V and needed about 150 ps to reach the
mirror's threshold. A weak PMOS reset on the diode (gate on the output) made it worse
(idle at 3.3 V). Fix: a keep-alive (MSK, 5 uA from the ib diode) keeps the diode near its threshold; the output idles low against three times
that through MSB. Costs about 0.13 mW for both shifters.

Small switches: a 1 ns pulse gave 40 fC of 46
---------------------------------------------
cp_tran, tt, switches 3u/0.4u (P) and 1.5u/0.45u (N): the switch's Vsg is only about
out (0.25 V drop at 46 uA), so it conducts only in the last part of the gate edge.
Widening them to 8u and 4u gave the charge back but made it depend on out: a lone
1 ns DN pulse gave 49.9 fC at out = 0.9 V and 43.5 fC at 2.4 V (channel charge of a
3.3 V switch, about 14 fC in the 4u NMOS at 0.9 V). Fix: 3u P and 2.7u N, equal gate
area, so the two channel charges cancel at out = 1.65 V; gate drivers widened instead
(nand 3u/4u, last inverters 1.5u/4u).

DN on-time 55 ps longer than UP
-------------------------------
cp_tran, tt: simultaneous 250 ps pulses at out = 1.65 V gave -3.0 fC a cycle (UP 10.1 fC,
DN 12.7 fC alone). Cause: the DN chain has one more inverter (the NMOS switches need the
other polarity). Fix: that inverter (d3) pulls up slowly and down fast (2u P, 3u N):
+0.13 fC a cycle at 1.65 V (-0.07 fC after the faster shifter below).

Slow corner swallowed 250 ps pulses
-----------------------------------
cp_tran, ss (1.14 V input, 105 C): with the shifter's input NMOS at 4u and a 5 uA
keep-alive, 250 ps pulses gave no charge on either side (a 1 ns pulse gave its full
46 fC), and at tt a 150 ps pulse gave none. Cause: at 1.14 V of gate drive and 105 C
the input NMOS barely moves the diode node within the pulse. Fix: input NMOS 10u
(ng=2), keep-alive 10 uA. Now 250 ps passes at ss and 150 ps at tt; the pulses come
out stretched (250 ps gives 17 fC at tt, 22 fC at ss, alike for UP and DN). Cost:
the up/dn inputs load the detector with about 25 fF each, and power rose to
0.75 mW idle, 1.0 mW in lock at tt (budget 0.8 mW). The keep-alive then went back
to 5 uA: 150 ps still passes at tt (8.3 fC), 250 ps at ss, and the lock power is
0.85 mW at tt.

UP source short of headroom at the slow corner
----------------------------------------------
cp_dc, ss (3.135 V): at code 15 the UP current fell 18 % at out = 2.7 V (0.435 V left
for source, cascode and switch). Fix tried: MPS, MPSC 48u to 64u (MPU, MPUC, MPT in
step): 14 %. Still open at ss, code 15; within 5 % at tt.

Standby bench too long
----------------------
cp_sbh with 20 ps steps over 1 us, five vctrl values: 5.5 minutes. Fix: 100 ps steps
over 300 ns (17 s); the hold has settled by 120 ns except at 2.4 V.

Still open
----------
* A 150 ps pulse (the PFD's shortest) gives no charge at ss (both sides alike): a
  dead zone between 150 and 250 ps there. The 3.3 V switch drive needs faster edges
  (a faster shifter, or switches driven at lower swing) before this closes.
* The lock net charge follows out: -2.1 fC at 0.9 V, -0.07 fC at 1.65 V, +3.8 fC at 2.4 V
  (cp_tran, tt). Cause: the PMOS switch turns on at gate < out - |Vtp|, the NMOS at
  gate > out + Vtn, so with 100 ps gate edges their on-times shift with out in
  opposite directions (about 30 ps per volt).
* The buffer is a 5-transistor OTA with a PMOS input pair (bodies at the tail): it
  sources or sinks only its tail (Icp/2), so a lone UP or DN pulse moves dum by
  about 60 mV (1 pF) and it recovers within the cycle; its input range ends near
  2.3 V (hold error -8 mV at vctrl = 2.4 V after 300 ns, -21 mV after 100 ns, tt;
  -64 mV after 100 ns at ss).
* Power at tt: 0.58 mW idle (code 7, both currents in the dummy), 0.85 mW with the
  lock pulses (cp_tran), from vdd; ib's 20 uA is counted in the bias. Budget 0.8 mW.
* cp_sbh at ss, vctrl = 2.4 V: 0.32 nA drawn from vctrl over 250-300 ns, while the
  buffer is still slewing (displacement current of the input pair's gate); the DC
  value after settling was not run.
