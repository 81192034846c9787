Layout of cp_sampler
====================

Script: ``layout/cp_sampler.tcl`` (Magic, ``make layout``), with
``layout/extblock.py`` and ``layout/plot.py``. Configuration:
``signoff/cp_sampler.toml``; bench ``leak`` (``benches/leak.py``).

Every device comes from the kit's Magic generators, one instance for each
schematic device, with the finger width of the schematic on the generator's
10 nm grid. NMOS sit in one row with their contact stripes' tops aligned, PMOS
in a row above, and between them runs a channel of Metal3 tracks at 0.63 um
pitch, one net to a track over the span of its terminals (nets whose spans do
not meet share a track). NMOS terminals rise to their track on Metal2 and PMOS
terminals come down on Metal4, so the two rows never share a riser layer.
Gates are contacted on the side away from the channel and their risers pass
over the gate between the contact stripes. Fingers of one terminal are strapped
on Metal3 beside the device, and only the middle one goes on to the channel.

The blocks are placed left to right as nonoverlap, sampler and cp. The phase
generator keeps its netlist order except that its output stages come last,
next to the sampler. The sampler's two paths are mirror images about one axis,
shared by both rows, over which the capacitors sit. The nets that the spur
depends on (csa, csb, out and vctrl) each take two tracks, one at each edge
of the channel, with vss and vdd as the next tracks inward; NMOS terminals
use the lower one and PMOS terminals the upper one, and jumpers beside the
capacitors' risers join them. Wells are split by bulk net (vdd, vddl, the
sampler's nwh and the pump's tl), each with its own tap and tie at the start
of its group, and thin-oxide devices stand apart from thick-oxide ones. The
NMOS row has a substrate tap below it and another between the devices and the
channel, so the switches of the held nodes are guarded above and below.

CsA and CsB are drawn as two 10 by 20 um halves each, A B B A on one Metal5
sheet (vss). CsB's inner halves are joined on TopMetal1 and CsA's outer halves
on TopMetal2 over them. Both come down through a slot in the PMOS row, and
csb's Metal4 runs out as far as csa's. The pump's dummy capacitor sits over a
slot of its own, and its two rppd lie past the end of the NMOS row.

Failures met
------------
rppd not extracted
  The first LVS found no rppd in the layout. Magic writes the resistor's GDS
  without EXTBlock (111/0), so the kit's extraction does not see a resistor.
  Fix: ``extblock.py`` covers each rppd cell of the GDS with EXTBlock, as the
  kit's PCell does.

0.363 um drawn 0.37 um
  LVS then failed on the pump's XMNAB alone (0.37 um in the layout for
  0.363 um, 1.9 %), because the generator rounds widths to 10 nm. Fix: the
  script rounds each finger to the nearest 10 nm itself (0.36 um, 0.8 %).

Well taps at the well's edge
  DRC NW.e and NW.e1: the n-tap strips ran to the right edge of their wells,
  and the well reached 0.45 um over the strip, where 0.62 um is needed inside
  thick oxide. Fix: strips end 0.8 um inside the well, which rises 1.0 um over
  the rail.

Minimum areas
  DRC M1.d, M2.d and M3.d: the stripes of 0.3 um fingers (0.063 um2 of
  Metal1), the Metal2 and Metal3 pads of the PMOS via stacks and the tracks of
  nets with one terminal. Fix: short stripes get 0.45 um more Metal1 on the
  channel side, stack pads are 0.45 um longer, and no track is shorter than
  0.6 um.

Thick oxide between narrow devices
  DRC TGO.f: a 0.3 um NMOS between taller neighbours left a neck of
  ThickGateOx 0.85 um wide (0.86 um minimum). Fix: a substrate tap strip over
  the NMOS row, whose thick oxide joins every device's. At 0.45 um from the
  stripes its pSD came within 0.4 um of the gates (pSD.j1), so it starts
  0.75 um above them.

Gate pads of 0.3 um fingers
  DRC M1.b in the 0.3 um NMOS: the generator's gate pad came 0.17 um from the
  stripe's Metal1. Fix: gate to contact spacing 0.25 um on fingers under
  0.5 um. Elsewhere it is 0.19 um, raised on short gates so that a riser over
  the gate lies 0.4 um from the stripes' risers (see below).

Long pump output
  With the sampler at the left end, out and vctrl crossed the phase generator
  to reach the pump and carried 353 fF of wire each. Fix: the sampler between
  the phase generator and the pump (out 212 fF, vctrl 245 fF), then the
  strapped fingers and the wider track pitch (the whole cell from 6.6 to
  5.7 pF).

Leakage run at ff
  The first bench leak at ff and 105 C stopped on its operating point
  ('timestep too small'). Its nodesets named nets inside the phase generator
  by the schematic's hierarchy (xcps.xnov.qm1), which the flat extraction
  calls xcps.xnov_qm1, so ngspice started from no guess. Fix: a deck whose
  cells hold the extracted cp_sampler writes such paths as the flat netlist
  names them (``benches/benchenv.py``), and the ff point converged.

Common centroid
  Split plates do not match one 20 um plate in LVS, because netgen adds the
  halves' areas and perimeters and compares both. Fix: the sampler's
  schematic holds the four halves. Each pair has 1.2 % more capacitance than
  one plate, from the longer perimeter, in both paths alike.

The 50 MHz spur on the extraction
  Bench sampler at tt with the first extracted cell gave -28.07 to -28.39 dBc
  over its five mismatch samples (row at most -35 dBc; the schematic gave
  -59.38), nearly the same in every sample, so the cause was drawn and not
  random. In the shared channel a net's neighbours fell where the track
  assignment put them, and risers ran beside each other for tens of um, so
  the phase lines coupled unequally into the held nodes. pma coupled 21.0 fF
  into out against 10.9 fF from pmab, 10.0 from pmb and 9.2 from pmbb, so
  every swap kicked about 34 fC into out, of opposite sign at alternate
  swaps. First fix: the plates' two edge tracks and the common mirror axis,
  which balanced the phase lines' coupling into csa and csb (sha 2.60 fF and
  shb 2.65 fF, from 14.2 and 10.1 fF) but left the spur at -31.7 to -32.2 dBc.
  Second fix: edge tracks for out and vctrl too, and the phase generator's
  output stages next to the sampler. The kick into out per swap, true less
  complement lines, fell from 10.3 fF to 0.02 fF, and the spur to -41.17 to
  -41.98 dBc over the five samples at tt.

The extraction in the loop's benches
  With signoff/euclase.toml listing the drawn cell, so that benches loop,
  sampler and standby simulated its extraction, and the wire loads gone from
  cp, sampler and nonoverlap, bench sampler at ss read -121 to -139 dBc: the
  sampling capacitors never swapped, because the phase generator's toggle
  stopped. Its clock lines carried 86 fF (ck) and 72 fF (ckb) of wire on
  inverters of 1/2.5 um, 15 fF of it coupling ck to Tb, mostly where a gate's
  riser ran 0.21 um from its device's stripe risers up to the nearer track.
  Bench loop at tt missed model_agreement by far (85.2 %, against 6.60 % on
  the schematic). Fix: risers over a gate 0.4 um from the stripes' risers,
  which brought ck to 60 fF, ckb to 49 fF and the cell from 5.2 to 4.2 pF.
  Bench sampler then read -46.12 to -51.22 dBc at tt, -49.92 to -58.60 dBc at
  ss and -42.48 to -46.06 dBc at ff, and bench loop at tt held within
  22.8 ps, moved vctrl by 2.45 mV at the handover and counted 320 cycles with
  the right sign at 47.3 mW, with the 100 MHz spur of the settling run at
  -65.9 dBc. model_agreement is still missed, at 43.0 %: after the 500 ps
  step the transistor loop settles faster and swings further (479, 337, 53,
  -143, -158 ps at every fifth cycle) than the model (500, 384, 222, 93,
  5 ps). At ss the loop held only within 198 ps once in ping-pong (row
  100 ps), with a 50 MHz spur of -18.6 dBc at the end of the settling run,
  and the model disagreed by 128 %; at ff it held within 12.7 ps and the
  model disagreed by 22.7 %. Not fixed: the layout key and the wire loads are
  back as they were, and the loop's benches simulate the schematics.

The pump and the phase generator on the extraction
  The loop's miss was traced by hand at tt with pfd, cp_sampler, lpf, v2i and
  the bias in ping-pong at code 7, once with the feedback 500 ps late for one
  cycle and once without, the second run subtracted from the first. Two faults
  of the drawn cell account for it. Neither is a parameter that the model
  lacks, since the model's equations with the pump's measured current (45.6
  uA) give c1n steps of 0.702 and 0.140 mV for 500 and 100 ps, within 1.5 %
  and 11 % of the schematic's.

  The extracted pump delivers 1.42 times the schematic's charge for the 500 ps
  error (c1n settles 0.981 mV higher, against 0.692 mV on the schematic), and
  2.35 times for a 100 ps error (0.367 against 0.156 mV), so near lock, where
  the pulses are short, the loop gain is more than twice what the trim sets.
  Its level shifters stretch a long pulse more than a short one. An 811 ps UP
  pulse leaves the shifter 332 ps longer and a 304 ps one 198 ps longer (178
  and 164 ps on the schematic), because up_h and its mirror's diode node up_pd
  carry 26.5 and 18.9 fF of wire where the schematic has 2 fF and none, and a
  short pulse takes up_h only to 3.02 V. The DN switch's pulse also shrinks by
  50 ps while UP is long. Every node of the pulse path carries 17 to 48 fF,
  and the two paths and each latch's two outputs couple by 3.6 to 6.9 fF. With
  the extracted wire of the pump's nets on the schematic as capacitors to
  ground the charge is 1.30 times, and on the extraction with the pump's
  couplings taken to ground it is 1.20 times, so both the load and the
  coupling count.

  The phase generator moves the phases 3.9 to 4.8 ns after ref falls, against
  1.3 to 1.6 ns on the schematic, since each node of its chain from the level
  shifter to the phase drivers carries 30 to 60 fF on stages of 0.6/1.5 and
  1.2/1.5 um. The schematic with that wire on its nets moves them within 0.25
  ns of the extraction. At tt the capacitor to be pumped joins out 0.3 ns
  before the pump pulse, which leaves the charge unchanged (0.99 times) but no
  margin. At ss the phases move 5.7 to 6.8 ns after ref falls, while UP rises
  5.1 ns after it, so the capacitor leaving for the filter still takes part of
  the pump's charge and the rest waits on out for the other one. Each swap
  then shares a different part of the charge with no sampling delay, which is
  the 50 MHz oscillation of the loop at ss. The schematic at ss swaps 2.2 ns
  after ref falls, 2.9 ns before the pump pulse, and with a quarter and a half
  of the extracted wire on the phase generator's nets 2.9 and 3.9 ns after it.

  out also couples 60.1 fF straight into vctrl, where their tracks run side by
  side, so each pump pulse moves vctrl by about 1.4 mV at once. This is a
  small path past the sampling delay, not the cause of the miss.

  The fix is not built. The pump's pulse path (up_pd, dn_pd, up_h, dn_h and
  the gate latches) and the phase generator's chain must carry less than a
  quarter of their wire today (a quarter on the pump's nets still gives 1.07
  times the schematic's charge for 500 ps), off the long channel, with the UP
  and DN paths apart and out and vctrl on tracks that do not neighbour. ``make
  cellcheck`` (``benches/cellcheck.py``) runs the two cells side by side in
  this deck and prints the ratios of their charges for a 100 ps and a 500 ps
  error and when each swap is done. At tt it read ratios of 2.362 and 1.423,
  with the swap done 4.75 ns after ref falls and 0.33 ns before the next UP
  (1.59 and 3.48 ns on the schematic), for 883 CPU-seconds. At ss it read
  3.563 and 1.970, with the swap done 6.83 ns after ref falls and so 1.71 ns
  after UP has risen (2.32 ns after the fall and 2.79 ns before UP on the
  schematic), for 837 CPU-seconds. The layout key stays out until both ratios
  are within 5 % of 1 and the swap is done at least 2 ns before UP at ss.

Not done
--------
The complement phase lines carry 84 to 91 fF and the true ones 49 to 54 fF,
and each pair differs between the paths by up to 2.6 fF (pmab 84.4, pmbb
87.0 fF), which skews the swaps of the two paths a little; lengthening the
lighter tracks would even them out. Every riser still runs beside its
device's other risers as far as the nearer of their two tracks; a channel of
the phase generator's own, with fewer tracks, would shorten them. The n-well
of nwh is no longer loaded by the 100 fF that its schematic carried, since
the extraction holds no well capacitance.
