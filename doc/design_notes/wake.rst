Wake from standby
=================

In standby the bias and v2i stay on, with every filter in the tuning path
charged, and the ring stops at the sources of its six tails. Each tail has an
NMOS switch there (48/0.45 um on a main tail, 12/0.45 um on a cross-pair
tail, about 40 mV at 1.5 mA), and each tuning diode has a 1:12 replica of it
in its own source, held on by vdd, so the mirror still copies 1:12 with equal
degeneration. The ring takes sb at 1.2 V through its own level shifter, like
its band bits. Benches: bench standby (the cheap wake, rows wake_error and
wake_step), ``make wake`` (doc/runs/wake.rst), benches/unit/vco_standby.sp.

The switches' on-resistance degenerates the tails and their replicas the
diodes alike. With them band 0 and band 31 moved by 1.0 and 0.4 % (bench
vco at tt: 1.139 and 4.423 GHz against 1.150 and 4.439), and with the bank's
bleeders added (below) band 31 came to 4.318 GHz, overlap 13.95 % (at ss
0.991 and 3.530 GHz, overlap 12.56 %, against 0.997, 3.625 and 12.30). Bench
noise at tt gave 10.09 ps against 10.78 ps before (an estimate). All are
schematic figures from signoff sim by hand: vco at 7a91f59 and 722fcef (ss at 1e3197c),
noise at 5ddaa49.

Failures on the way
-------------------
v2i restarted from zero (design review C1)
  The bias cut ib_v2i in standby, so v2i's gate filters (about 50 kOhm and
  1.35 pF) started from zero at every wake. At tt the ring did not oscillate
  when the divider was released 200 ns after sb fell, and it was still
  2,000 ppm low after 1 us. Fix: ib_v2i stays on (its switch's gate at vss,
  as ib_cp's) and the ring stops at its tails instead, after every filter.
  Stopping at the tails' gates would restart the diodes' nodes, and holding
  a filtered share on its capacitor would lose 1,000 ppm (about 0.23 mV on a
  mirror gate) to leakage well within 10 ms.

The waking outputs kicked v2i's mirror gate (wake run, ss, 105 C)
  With v2i kept on, the tails were still 1.6 % high 200 ns after sb fell
  and settled only after about 2 us. The bias's five outputs that wake with
  sb (ring spare, cml_div4, cml_buf, both cml2cmos) share the mirror gate
  vgs and the cascode gate vpcs with ib_v2i. Their mirrors go from triode to
  saturation when their switches close, which pulled vgs down by 109 mV at
  2 ns, and ib_v2i's diode rose by 56 mV at 10 ns. v2i's filters (ibf, pf0)
  then carried the kick for microseconds: 3.3 and -13.3 mV at 200 ns. Fix:
  ib_v2i gets its own copy of the vgs branch (vgv, about 10 uA) and its own
  cascode bias (vpcd, 5 uA and 0.3 pF), on which nothing switches. The tails
  then come within 100 ppm 32 ns after sb falls at ss, and every filtered
  node is within 8 uV of its standby value at 200 ns.

The ring cannot be held still by loading it (cheap wake bench)
  A still ring lets the wake run take nanosecond steps. Loading op and on
  with large capacitors does not stop it: each stage has a DC gain near 16
  with its cross-coupled pair, so the loop's gain is about 4,000 and a
  dominant pole would have to sit 8,000 times below the others. Fix: the
  bench copies the ring's netlist with the bases of the first stage joined
  to the mean of op and on through two 10 kOhm resistors. The ring then
  sits at its balanced point with its real emitter voltages, and an ammeter
  in each tail's drain reads its current. The same copy without the joined
  bases, with its loads, oscillates for the sensitivities.

Release after 10 cycles (wake run, ss and ff, 105 C)
  The ring's error is within 10 ppm 100 ns after sb falls at every corner,
  so WAKE_WAIT = 10 was tried. At 100 ns, though, vpcd was still 33 uV from
  its standby value at ss (23 uV at ff), over the wake_step bound, and the
  dividers' shared mirror gate vgs was 0.48 mV off. WAKE_WAIT stays 20
  cycles (200 ns), where every filtered node is within 8 uV.

The bank's off plates crept back for microseconds (make wake, tt, ss, ff)
  The whole wake on transistors had the ring 43 to 76 ppm slow at the
  release, decaying over about 150 ns and more, where the cheap estimate
  gave 2 to 3 ppm. In standby the ring's nodes sit at vdd, and at wake they
  fall by 0.22 V to the running common mode. Each off bit's plate, which
  floats on its switch's drain junction, followed them to 0.19 V below vss,
  forward-biasing that junction, and crept back over microseconds (still
  49 mV off at 200 ns in the still ring at tt), while its junction
  capacitance held the node heavy. A run with the ring's transistors
  without self-heating (tt, by hand) showed that their heating changes the
  first 100 ns only. Fix: an always-on bleeder (0.3/6 um, 0.3/3 um on bit
  4, about 80 and 40 kOhm) from every switch's drain to vss. The plates now
  come within 0.01 mV by 200 ns. Their channels add a little capacitance
  to an off bit, so band 31 fell from 4.42 to 4.32 GHz at tt (bench vco,
  rows still met). Bench standby logs the off plates at the release. The
  whole wake then had the ring within 2.1 ppm at the release at every
  corner (doc/runs/wake.rst).

Leakage into the held filter moved with the bias's new branches (bench standby)
  With v2i's own mirror branches in the bias, the standby leakage of
  cp_sampler at 105 C went from 5.06 to 16.33 pA at ss (and from 16.16 to
  8.46 pA at ff), with the same presets. The change was confirmed by
  leakmeas at ss with the old and the new bias (hand runs); its path from
  the bias into the held nodes was not found. The row (100 pA) is met.

Bound of the wake_step row
  P4's figure, 1,000 ppm for about 0.23 mV on the tails' mirror gate, is the
  largest sensitivity of the ring to any of the filtered references, since
  ibf, pf0, vgv and vpcd each reach the tails through a share of the current
  or a cascode. The row's bound, 0.023 mV, is a tenth of that, so a step at
  the bound moves the ring by less than 100 ppm.
