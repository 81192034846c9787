Layout of cp_sampler
====================

Script: ``layout/cp_sampler.tcl`` (Magic, ``make layout``), with
``layout/extblock.py`` and ``layout/plot.py``. Configuration:
``signoff/cp_sampler.toml``; bench ``leak`` (``benches/leak.py``).

Floorplan
---------
The cell is folded into three row pairs, each an NMOS row under a PMOS row
with a channel of Metal3 tracks between them, and the capacitors lie over the
top pair. The blocks sit as follows.

.. list-table::
   :header-rows: 1

   * - pair
     - left (x from 0)
     - middle (x from 102)
     - right
   * - top, 41 tracks
     - the phase generator's OAI gates and the drivers of pma to shbb
     - the sampler's presets, its two paths A B B A about the axis, the pump's
       output switches and current sources, its output buffer
     - (one segment with the middle)
   * - middle, 21 tracks
     - the gates that make pmaw, shaw, pmbw, shbw, tr and sbh
     - preset, hold and cpoff logic with the drivers of pre to phib
     - the pump's switch logic (from 204.5)
   * - low, 18 tracks
     - the level shifters, the clock buffers and the toggle
     - the mode inverters, the pump's trim and pulse level shifters
     - the pump's bias and its two rppd (from 235)

Every device comes from the kit's Magic generators with the finger width of
the schematic on the generator's 10 nm grid. The script holds the floorplan as
tables: the segments of each pair with their columns left to right, the
channel tracks of each pair by net, and the links between pairs. A column is
a gate instance, a column of explicit devices (NMOS under PMOS, centred on
each other), a slot kept free for risers, or an rppd standing across the low
pair. A track runs from the leftmost to the rightmost terminal or link that
reaches it, and the script stops on a terminal without a track or a listed
track that joins nothing. Nothing is placed or routed from the netlist, which
only LVS reads.

Each kind of gate (inverters, NAND2, NAND3, NOR2, OAI, driver, toggle and
the level shifters) is written once as a list of devices with its own nets'
tracks, and drawn once in each pair as a subcell that holds its devices and
its own risers, straps and tracks. The pair's tracks and the risers of the
gate's ports are drawn at the top level.

NMOS terminals rise to their track on Metal2 and PMOS terminals come down on
Metal4. Gates are contacted on the side away from the channel and their
risers pass over the gate between the contact stripes. Fingers of one
terminal are strapped on Metal3 beside the device, and only the middle one
goes on to the channel. A link is a Metal4 riser at an explicit x that joins
one net's tracks in two or three pairs. Links stand where no device is: left
of the cell (vss, vdd and the OAI inputs), between the left and middle
segments (the toggle and mode lines from the low pair, the preset phases and
sbh from the middle pair), in a 4.4 um slot beside the pump's output switches
(their four gate lines), between the pulse level shifters and the switch
logic (up_h and dn_h) and right of the cell (the pump's bias). The UP and DN
nets of the pump never take neighbouring tracks or links.

In the top pair the sampling capacitors' plates, out and vctrl each have a
track at either edge of the channel, csa and csb outermost, then out, an empty
track, vctrl, another empty track and vss or vdd. NMOS terminals use the lower
track and PMOS terminals the upper one, and jumpers beside the capacitors'
risers at the axis join them, so that no phase line runs beside a held node.
Above vss the eight phase lines take every other track, each with a vss shield
on the track above it, so that no phase line runs beside another or beside
pre, sbh or nwh. The shields run from the gap gates to the last of CsB's
columns and are tied to vss beside the last phase driver and at the axis.
vctrl's tracks reach as far left of the axis as they reach right of it past
CsB's columns, so that both paths' risers cross them alike. The sampler's
columns are mirror images about the axis, with the single-finger B switches
drawn with drain and source exchanged. Wells are split by bulk net (vdd, vddl,
the sampler's nwh and the pump's tl), each with its own tap and tie at the
start of its group, and thin-oxide devices stand apart from thick-oxide ones.
Every NMOS group has a substrate tap below it and another between its devices
and the channel, so the switches of the held nodes are guarded above and
below.

CsA and CsB are drawn as two 10 by 20 um halves each, A B B A on one Metal5
sheet (vss). CsB's inner halves are joined on TopMetal1 and CsA's outer halves
by a TopMetal2 bar below the sheet. CsB's halves rise to a bar of the same
size above it, which carries no current. Both come down through the axis
slot, and csb's Metal4 runs out as far as csa's. The pump's dummy capacitor sits over a slot of its
own at the right end.

Failures met
------------
The items up to the extraction in the loop's benches were met on the first
layout, a 776 by 118 um strip with one NMOS row, one PMOS row and one
channel. Their fixes stand in the folded cell.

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
  schematic), for 837 CPU-seconds. The layout key was kept out until the
  folded cell below had been run in the loop's benches.

First fold, out and vctrl
  The first folded floorplan kept the presets of vctrl and c1n at the axis
  and the pump's output switches in a segment of their own past a link
  column, and put vctrl's edge tracks beside vss and out. out carried 65.7 fF
  and vctrl 66.2 fF, 18.8 fF of it between the two. Fix: those presets and
  the pump's switches beside the paths, which shortened out from 110 to
  70 um, and an empty track on either side of vctrl (out 46.8 fF, vctrl
  47.3 fF, 6.9 fF between them).

First fold, the pump's switch gates
  The pump's switch logic stood at the right end of the middle pair and its
  four gate lines rose at the cell's right edge, so gup_o, gup_d, gdn_o and
  gdn_d carried 42.9, 35.2, 31.9 and 30.6 fF, against 3 fF of estimated
  load each in the schematic (the strip had 47.7, 42.9, 18.6 and 17.1 fF).
  Fix: the switch logic under the output switches with the lines rising
  through a slot beside them (25.7, 21.5, 14.9 and 17.4 fF, and 21.8, 20.3,
  14.6 and 15.5 fF after the fix below).
  The toggle's and the mode lines were shortened the same way, by grouping
  their loads and taking them up between the blocks (T 49.7 to 28.1 fF,
  qm1 96.1 to 46.2 fF, ck 60.4 to 20.6 fF against the strip).

UP beside DN
  After that fix up_h and dn_h still rose on neighbouring links and ran on
  neighbouring tracks in both pairs, with 9.2 fF between them, and gup_o
  lay beside gdn_d (3.5 fF), so that one of the pump's pulses could stretch
  the other. Fix: in the middle pair the DN nets take the lower tracks and
  the UP nets the upper ones with cpoffb between, the two pulse links stand
  2.4 um apart and the slot's links are split by path (3.1 and 1.5 fF; up_h
  22.1 fF and dn_h 20.6 fF in all).

CsA heavier than CsB
  In the folded cell CsA's plate carried 38.4 fF of wire and CsB's 35.2 fF,
  2.9 fF of the difference to vss, as in the strip (42.4 and 40.9 fF). Trial
  extractions with parts of the array left out showed that CsA's TopMetal2
  bar below the sheet, with its vias and second tab, made 3.7 fF of it.
  Fix: CsB's inner halves rise to a bar of the same size above the sheet
  (CsA 38.8 fF, CsB 39.2 fF).

Phase lines beside each other
  On the folded cell bench sampler read -49.0, -49.4 and -46.4 dBc at tt, ss
  and ff at worst over five mismatch samples (the schematic -59.4, -65.9 and
  -59.3), within 1.7 dB from sample to sample at tt. The kick of each phase
  line into the held nodes was balanced, so the ripple deck was run by hand
  at tt without mismatch, with parts of the extraction moved to ground one
  group at a time (table in the design note of the sampler). No single group
  explained the 724 uV of 50 MHz ripple, but the three together did: the
  phase lines coupled into one another by up to 13.0 fF (pmab to shab 13.0,
  pmb to pmbb 12.6, pmab to shbb 11.9, pma to pmbb 9.8, pmb to shab 8.7, sha
  to shb 7.4 fF, against 0.9 fF from pma to pmab), into pre, sbh and nwh by
  up to 8.7 fF (shb and pma into pre 8.6 and 5.1 fF, shbb into sbh 8.7 fF,
  pmbb into nwh 3.8 fF), and into the held nodes. Neighbouring tracks
  in the shared channel set these couplings, and they differed between the
  paths, so each swap bent the other path's gate edges and kicked the
  weakly held nwh differently. Making the lines' loads equal between the
  paths changed nothing (714 uV). Fix: the channel grew from 32 to 41
  tracks, the phase lines take every other track with a vss shield between
  them, and pre, sbh, nwh and the preset lines moved above the last shield.
  The phase lines now couple into each other by at most 1.0 fF and into pre,
  sbh and nwh by at most 1.0 fF, and the ripple fell from 724 to 142 uV
  (126 uV after the phase generator was sized for its wire). An order with
  each path's lines beside the other's of the same role read 185 uV and was
  not kept.

vctrl's tracks crossed by one path
  With the shields the ripple deck still read 126 uV (tt) and 242 uV (ss)
  without mismatch, and 50 uV at tt with the phase lines' coupling into the
  held nodes moved to ground. vctrl's tracks started at CsA's share switch
  and ran on past all of CsB's columns to the pump, so path B's gate risers
  crossed them and path A's mostly did not: pmb and pmbb coupled 0.13 fF
  each into vctrl and pma and pmab none, and the share lines' true less
  complement kick into vctrl was 0.261 fF on path A and 0.294 fF on path B.
  Fix: vctrl's two tracks run out to the left of the axis as far as they
  reach right of it past CsB's outer column, which gives 0.284 and 0.294 fF
  and 0.085 against 0.128 fF. The ripple fell to 81 uV at tt and 201 uV at
  ss. It costs 3.7 fF on vctrl (53.5 fF) and raises out's coupling into
  vctrl from 6.85 to 9.20 fF, a path of the pump's pulses past the sampling
  delay.

Not done
--------
The complement phase lines carry more wire than the true ones (pmab 50.7
against pma 38.8 fF) because they reach the gap gates as well. The coupling
into the held nodes is nearly balanced but not quite. True less complement
line into out is under 0.02 fF, into csa and csb 0.07 (share side) and
0.11 fF (pump side) on each path, and into vctrl 0.284 fF on path A and
0.294 fF on path B. Path B's pump-side lines still couple 0.128 fF each
into vctrl and path A's 0.085 fF. Bench sampler's own part is still larger
than on the schematic, most of all at ss (design note of the sampler). The
n-well of nwh is no longer loaded by the 100 fF that its schematic carried,
since the extraction holds no well capacitance.

The folded cell in the loop's benches
-------------------------------------
With the layout key in signoff/euclase.toml, benches blocks, loop, sampler
and standby simulate the folded cell's extraction (``signoff sim
signoff/euclase.toml loop sampler standby`` at daf6055, by hand, tt and ss
together and ff alone). Every row of those benches holds at every corner but
one: the model follows the 500 ps step within 15.35 % at tt and 13.66 % at ff
and only within 24.21 % at ss (row 20 %). At ss the transistor loop settles
faster and swings further after the step (483, 365, 122, -74 and -146 ps at
every twentieth cycle) than the model, which takes the pump's current from
the schematic cp. make cellcheck on this cell at ss gives the drawn pump 1.65
times the schematic's charge for a 100 ps error and 1.21 times for 500 ps,
and ends the swap 0.81 ns before UP. The pulse path and the phase generator
are therefore still the cell's weak parts, and model_agreement stays on
signoff/pending until they are fixed.

Bench leak at tt (105 C) found no operating point on the folded cell's
extraction: gmin and source stepping failed at the first point, at ib_cp,
while ss and ff converged. The DC point does not depend on the extraction's
capacitors, yet the same deck converged by hand with them left out, with only
ib's coupling capacitors left out, or with the KLU solver (271 CPU-seconds
against about 30), so the failure lay in the solver's path from the mode
lines' nodesets. Fix: the cell's own leakage run goes without those nodesets,
straight to gmin stepping, and converges at tt, ss and ff (5.15, 4.39 and
7.07 pA in the run at db2f656).
