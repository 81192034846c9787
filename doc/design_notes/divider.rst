Divider hold and release
========================

The divider chain (cml_div4, cml2cmos, tspc_div) is held as a whole for the
half reference cycle before each release, and released on a rising reference
edge. tspc_div is preset to the state just after an fdiv edge, with its clock
gated low, and passes the hold to cml_div4 (``holdc``). cml_div4 is held with
stage 1 at 1 and op high, so dclk (the complement of op after cml2cmos) is low
and its first rising edge comes on the first ring edge after the release. The
next fdiv edge is then the M-th dclk edge, 4M - 3 ring edges after the
release. To meet the next reference edge, cml_div4's release has to wait
3.5 ring periods less the chain's own latency, which centres the window of one
ring period that the unknown ring phase leaves. The real-number model does
this (``centre_s`` in model/euclase_model.sv); the cell does not yet.

Decks: benches/unit/div_release.sp (ring-like CML into the chain, hold and
release against an ideal reference), benches/unit/div_standby.sp (standby
entry with the bias cutting the chain's currents), and the release run of
bench standby (benches/wakerelease.py: the transistor ring at a held vctrl with
its loads, the chain, the detector, and the logic's two release flip-flops as
the kit's standard cells).

Failures on the way
-------------------
* **A stopped TSPC register cannot hold for 10 ms.** The former hold forced
  d0 = 0 and needed four clock edges to flush the register, and in standby
  the clock stops while the bias cuts the chain's currents, so nothing showed
  the held state reached (design review, C6(c)). With cml_div4 held as well
  there is no clock at all before the release. Fix: a static preset (a PMOS
  on q0 and on the stage-3 nodes of q1 to q3) and a NAND on the clock input
  that keeps ck low while held, so the register is preset within one gate
  delay of the hold, with or without a clock, and no preset device fights
  the flip-flops. d0 is no longer forced, so it has settled before the first
  clock edge after the release.
* **A long static hold leaves dclk at mid-rail.** cml2cmos couples its input
  through capacitors and servoes its duty to 50 %, so a held cml_div4 leaves
  its output near vddl / 2 (0.585 V at the operating point of div_release,
  tt). tspc_div's clock NAND would then release into an undefined clock.
  Fix: the logic holds the chain for half a reference cycle only, and lets it
  run through the preset and wake waits.
* **The first release run counted one clock too many** (release run, tt,
  M = 8: first compared edge 1.68 ns late, late flag set). The first preset
  was all zero, on the assumption that dclk follows op; it is op's
  complement, so the held dclk was low, the release gave no clock edge and
  the count ran a whole dclk period long. Fix: the preset is the state just
  after an fdiv edge (q0 = 1), which is right for a held dclk low.
* **The deck's operating point fails with cml_div4 held** (release run, tt,
  and the loop bench's ten-cycle deck, which holds the divider from t = 0:
  "timestep too small" at the bias's HBT). The same decks with the chain free
  at t = 0, or with cml_div4 held alone on DC inputs, find one. The release
  run therefore starts with the logic's flip-flops reset and the chain free.
* **The chain's latency is larger than planned.** From the reference edge
  to the fdiv edge of the first ring edge after the release, the chain takes
  about 1.5 to 1.8 ns at tt (the logic's flip-flops, tspc_div's hold
  inverters, the level shifter, the latch's recovery, cml_div4, cml2cmos and
  tspc_div), 2.4 to 2.9 ring periods at M = 4 and 5.1 to 5.6 at M = 8, where
  the model has 0.46 ns (reference skew and tspc_div's delay). Without the centring delay the first compared edge in
  the release run at tt (doc/runs/release.rst) was -668 and -360 ps at M = 4,
  two ring phases half a period apart, and +507 and +664 ps at M = 8. M = 4
  needs 0.36 to 0.67 ns more before cml_div4's release. M = 8 is late
  already, so a delay alone cannot centre it: M = 7 and 8 need a count one
  dclk period shorter (a preset with q1 = 1 as well) and then 0.6 to 0.75 ns
  of delay. Delays of that size move by about a third over the corners, which
  is close to the late flag's 0.7 ns at ff. At ff the same run put M = 4 at
  -807 ps with the late flag set, and M = 8 at -4 ps. Not fixed: listed in
  signoff/pending.
* **cml_div4_tb without an operating point at ff** (AC analysis, "timestep
  too small" at the input follower QE11, the device that needed rshunt at ff
  before). With slave 2's reset device 8 um wide the point fails even with
  the reset off; without that device, or 4 um wide, it converges. Fix: 4 um.
  It no longer takes the whole 0.4 mA tail, but held at tt op still sits
  0.28 V above on (0.31 V at 8 um), and the latch's own hold pair keeps it
  there.
* **No operating point at 105 C for the release run** (release run and
  div_standby, ss: "timestep too small" at the bias's HBT or the ring-like
  stage, with the kit's HBTs started off as well). Both decks run at tt and ff.
  div_standby found one at ss once tspc_div was held and cml_div4 free at the
  operating point, which its own hold source allows; the release run keeps
  the real wiring (holdc) and was not made to converge. It is therefore not
  part of bench standby, whose corners are all at 105 C.
