bias
====

Design notes of cells/bias.sch: what failed on the way, why, and the fix.
Decks are under benches/unit/ and run with ``python3 benches/rundeck.py DECK --corner C``.

Reference current far off at the first sizing
---------------------------------------------
Core prototype (MN1 4u/2u, K = 4, RB 20 squares, about 5.2 kOhm), tt: Iref 53.8 uA instead
of 20 uA, and the cascode diode MPB (1u/12u) put vpc at 0.35 V, leaving the mirrors 1.1 V of
Vds. Cause: hand estimate of uCox too low; narrow (1 um) sg13_hv PMOS much weaker than
its W/L says (1u/4u needs 1.84 V of Vsg at 5 uA). Fix: RB to 35.6 squares (Iref scales as
1/RB^2), MPB 1u/2.5u (vpc about 1.68 V, mirrors keep about 0.45 V).

Presets from Iref alone would not hold over the corners
--------------------------------------------------------
The same prototype showed I x RB of 0.280 V at tt, 0.360 V at ss and 0.233 V at ff
(+28 %, -17 %): a beta multiplier's current times a matched resistor goes as 1/(u R), and
mobility falls with temperature. vmid would leave 1.4-1.9 V and the 0.4 V steps would miss
+-10 %. Fix: the string carries 3/8 PTAT (a copy of Iref) and 5/8 CTAT (2 Vbe of two
npn13G2 diodes across RC, forced by a small OTA), both through rppd. bias_dc: vmid 1.649 V
(tt), 1.639 V (ss), 1.694 V (ff); steps 0.390 to 0.411 V.

First follower: source followers with their bodies at the rails
---------------------------------------------------------------
bias_dc, tt: vlo 1.336 V (tap 1.246 V) and vhi 2.016 V (tap 2.047 V). Cause: the pull-down
PMOS follower with its well at vdd needed gp at 0.03 V for vlo (its sink went into triode),
and the NMOS push follower (body at vss, about 1 V of Vgs at 2 V) needed gn above what the
OTA can reach for vhi. Fix: the PMOS follower and its replica in their own well tied to the
source; wide devices in weak inversion; the stack and tail biased from a weak-inversion
diode (MBR) so MB1 still works 0.15 V below vdd.

Offset from the stack's current sources
---------------------------------------
bias_dc, tt, single-stage OTA driving gn with a PMOS source on top and an NMOS sink under
the stack: the replica sat 10 mV off its tap. Cause: the mismatch of the two fixed currents
had to come out of the OTA, costing an input offset of dI/gm. Fix: the OTA's own current
(mirrored through a diode, MG) is the sink, and MB1 is half the tail from the same diode,
so the loop balances at zero input.

Two-stage loop oscillated after a step
--------------------------------------
bias_preset, tt, with a Miller-compensated two-stage OTA (150 fF across MG): after each
release the replica node wandered by up to 0.2 V for microseconds. Cause: MG's pole
(75 uS into the 1.2 pF of the gate caps) sat below the loop's unity-gain frequency. Fix: a
diode-loaded first stage, so the only slow node is gn/gp (one pole, about 4 MHz).

Slow settling of the presets
----------------------------
bias_preset, tt, followers 40u/0.5u at 25 uA: error 100 ns after release 11 to 13 mV
upward and 42 to 55 mV downward; output resistance 944 Ohm. Causes: the followers were in
moderate inversion (gm/I 11 to 19), and the gate charge of the wide PMOS kicked gp by
58 mV on a step. Fix: MF1 240u/0.5u and MF2 420u/0.45u in weak inversion at about 45 uA
(replicas at 1/30), CN 1.5 pF, CP 4.5 pF. Now 1.2 to 4.7 mV at 100 ns, about 456 Ohm.

Presets slow after power-up
---------------------------
bias_startup, tt, 10 ns ramp: vmid within 1 % only after 8.6 us. Cause: the stack and its
6 pF were charged by MB1 alone (1.25 uA); a class-A OTA can at most double that. Fix: a
slew boost (MZ1, MZ2, MK1..MK3): the part of MI2's current above 3/4 of the tail, times 40,
into gn; off in normal use. Now 1.83 us.

ib_cp jumped at every standby edge
----------------------------------
bias_standby, tt, first cut (all seven mirrors on vg and vpc, series switches in six):
ib_cp moved 49 % peak to peak across the edges, and 25 % for about 100 ns after the wake.
Cause: at wake the six mirror drains fall from vdd by 0.45 V and the cascodes take their
channel charge; both kicked vg (-70 mV, the mirrors in triode couple their whole gate
capacitance to the drain) and vpc (+0.14 V), which the core and ib_cp share. Decoupling vg
(2 pF) and vpc (1 pF) to vdd only halved it (21 %) and slowed the wake to 224 ns (fail).
Fix: the six switched mirrors hang on their own gate line vgs, made by a half-current
replica of the core's right branch (MND with RD = 2 RB, so the same Vgs and Vds as MN2; a
plain NMOS copy from vn read 2.6 % high from its larger Vds), and their own cascode bias
vpcs. Now ib_cp moves 0.16 % and the wake takes 76 ns. ib_v2i, which stays on in
standby, later left this line for a copy of its own (vgv, vpcd), since the kick on vgs
reached v2i's gate filters (doc/design_notes/wake.rst).

Slow start with vpc decoupled to vdd
------------------------------------
bias_startup, tt, 10 ns ramp, with CPC (1 pF) from vpc to vdd: Iref within 1 % only after
3.1 us. Cause: the cap dragged vpc up with vdd, cutting the cascodes off, and MNB, at the
start-up's vn of 0.65 V, discharged it in microseconds. Fix: CPC back to 150 fF to vss
(vpc starts low, the cascodes conduct at once); 0.17 us.

Currents far from 20 uA at the crossings
----------------------------------------
bias_dc at the crossings of the corners (``make crossings``, see the Crossings record): ib_cp
14.94 uA at slow_cold (ss, wcs passives, -40 C), 29.02 uA at fast_hot (ff, bcs passives,
105 C, 3.135 V), 24.73 uA at ss_bcs and 16.70 uA at ff_wcs, against 19.70 to 21.88 uA at the
locked corners. Cause: the current goes as 1/(u Cox R^2), and the locked corners pair slow
devices with high rppd (wcs) and fast devices with low rppd (bcs), so the two partly cancel
there. The crossings take them apart, and the resistor's spread dominates. The presets hold
(steps 0.383 to 0.420 V, vlo 1.198 to 1.311 V, vhi 1.965 to 2.145 V). With this current in
place of an ideal 20 uA, the ring and cml_div4 work at every crossing. The pump's 1 ns charge
at code 7 reaches 65 to 77 fC at ss_bcs and fast_hot (cp notes), and cml_buf swings 266 mV a
side at slow_cold, under its 300 mV (cml notes). cml2cmos fails at slow_cold with 20 uA too
(cml notes). Not fixed. A reference that does not follow rppd, or a pump trim with a wider
span, would be needed. Whether the present trim still reaches its target at these crossings
has not been run, because the loop model runs at the locked corners only.

What was run
------------
All four decks at tt, ss and ff on the final schematic (hand runs through rundeck.py):

=================================  ==================  ==================  ==================
figure (deck)                      tt                  ss                  ff
=================================  ==================  ==================  ==================
ib_cp / switched ib_* (bias_dc)    20.12 / 20.17 uA    21.88 / 21.92 uA    19.70 / 19.76 uA
spread over 0.4-1.6 V (bias_dc)    0.005 %             0.007 %             0.005 %
vlo / vmid / vhi (bias_dc)         1.249/1.649/2.049   1.241/1.639/2.029   1.283/1.694/2.105
power w/o outputs (bias_dc)        0.76 mW             0.74 mW             0.84 mW
standby leakage (bias_standby)     -1.6 nA             0.66 nA             0.71 nA
wake to 1 % (bias_standby)         76 ns               77 ns               62 ns
Iref to 1 %, 10 ns (bias_startup)  0.17 us             0.21 us             0.15 us
vmid to 1 %, 10 ns (bias_startup)  1.67 us             2.25 us             1.18 us
preset error 100 ns (bias_preset)  4.7 mV worst        8.6 mV worst        2.2 mV worst
output resistance (bias_preset)    456 Ohm             553 Ohm             353 Ohm
=================================  ==================  ==================  ==================

Open points
-----------
* ss (105 C, 3.135 V): the preset error 100 ns after a release from 0.4 V above is 5.5 to
  8.6 mV (vlo, vmid, vhi); at tt and ff it is within 5 mV. The target (5 mV in 100 ns) is set at tt.
* ngspice warns that RS1 and RS2 exceed the rppd model's vmax (V(i,c), the resistor body
  at 1.2 to 2.1 V over the substrate); the body stays at vss as the project requires.
* While vdd ramps through about half its value the followers draw up to 0.6 mA (tt, 10 us
  ramp; their loops have no headroom yet). It ends when vdd comes up; not checked against
  any budget.
* The followers' OTAs close their loop on the replica node m, not on the output; the output
  copies the replica (offset set by MF/MD matching, 0 to 13 mV systematic, trimmed into the
  string).
* The npn13G2 model prints "check your power dissipation ... heat sink" during the dc
  sweeps; the figures are unaffected as far as seen.
* Not run: mismatch (the follower's offset is set by MF/MD matching), layout.
