Blocks, ports and levels
========================

This is the port list of every leaf cell and level. A subcircuit's port order is
the order of its pin symbols in the schematic file (xschem netlists them in that
order), and is the order written here.

Supplies and levels
-------------------
* ``vdd``  3.3 V analog supply (3.135 to 3.465 V). ``vddl`` 1.2 V logic supply
  (1.14 to 1.26 V). ``vss`` ground. Every supply comes from these ports.
* Signals marked *L* swing 0 to vddl (1.2 V CMOS, sg13_lv). Signals marked *H*
  swing 0 to vdd (3.3 V CMOS, sg13_hv). A 3.3 V block that receives an *L*
  signal holds its own level shifter.
* sg13_lv devices never see more than vddl across any two terminals; npn13G2
  keeps V_CE within 1.5 V at every corner.
* Bias currents: each ``ib_*`` is 20 uA *sourced* by the bias (PMOS cascode
  mirror from vdd) into an NMOS diode of the receiving block, which sits
  between 0.4 and 1.6 V. In standby (``sb`` = 1) the bias stops ib_ring,
  ib_div, ib_buf, ib_c2c1 and ib_c2c2; ib_cp and ib_v2i stay on.

Modes (``m1 m0``, *L*, set by the logic at the reference's falling edge)
------------------------------------------------------------------------
===== ============ ==========================================================
m1m0  mode         switches
===== ============ ==========================================================
00    preset       pump to dummy (cpoff); vctrl and C1's node tied to the
                   preset chosen by ``ps1 ps0`` (00 vlo, 01 vmid, 10 vhi);
                   both share switches closed, so both Cs track the preset
01    transparent  pump drives the filter through path A (pma and sha on);
                   shb on, so CsB tracks vctrl; pmb off
10    ping-pong    the technique: a toggle taken at each falling reference
                   edge picks which Cs takes the pump (pm*) while the other
                   shares with the filter (sh*); break before make
11    standby      pump to dummy (cpoff); share switches open; both pump-side
                   switches on and the pump's buffer (input from vctrl, sbh)
                   drives them, so each Cs is held at vctrl
===== ============ ==========================================================

Leaf cells (cells/NAME.sch)
---------------------------
bias
  ``vdd vddl vss sb ib_cp ib_v2i ib_ring ib_div ib_buf ib_c2c1 ib_c2c2 vlo vmid vhi``
  sb *L*. vlo, vmid, vhi: 1.25, 1.65, 2.05 V at typical, from the bias (not a
  divider of vdd), each through a unity-gain follower (output <= 1 kOhm).
pfd
  ``vddl vss refin fdiv rst ref up dn late``
  refin: the reference as it arrives (0 to vddl through 50 Ohm, 100 ps edges);
  ref: its buffered copy for nonoverlap and the logic; up, dn *L*; rst *L*
  holds the detector reset (standby); late *L*: set when UP or DN is still
  high for an error of either sign over 0.9 ns at typical (0.7 ns at ff,
  1.2 ns at ss, measured in the model's detector runs), taken at the next
  falling reference edge and held for that cycle.
cp
  ``vdd vddl vss ib up dn t0 t1 t2 t3 cpoff sbh vctrl out``
  up, dn, t0..t3 *L*; cpoff, sbh *H*. Trim code t3..t0 = 0..15 gives
  24 to 96 uA, log-spaced (about 9.7 % a step). out: pump output to the
  sampler's pump-side switches. The steered current goes to a dummy node held
  at out by a unity-gain buffer; with sbh the buffer takes vctrl as its input
  and drives out, holding both Cs at vctrl.
sampler
  ``vdd vss out vctrl c1n vlo vmid vhi pma pmab pmb pmbb sha shab shb shbb pre preb plo plob pmid pmidb phi phib sbh sbhb``
  CsA, CsB (cap_cmim), each with a pump-side (pm*) and a share-side (sh*)
  transmission gate and dummies; preset gates (pre) from an inner node chosen
  by plo/pmid/phi to vctrl and to c1n. Every control is *H* with its
  complement (``...b``). sbh and sbhb (standby) tie the n-well of the PMOS
  devices on vctrl and c1n (``nwh``) and the preset T's middle node to out,
  which the pump's buffer holds at vctrl, so no junction leaks from vdd into
  the held filter.
nonoverlap
  ``vdd vddl vss ref m1 m0 ps1 ps0 pma pmab pmb pmbb sha shab shb shbb pre preb plo plob pmid pmidb phi phib cpoff sbh sbhb``
  ref, m1, m0, ps1, ps0 *L*; all outputs *H*. Every preset select is off in
  standby. The logic changes m1, m0, ps1 and ps0 only at ref's falling edge,
  and nonoverlap passes them from its level shifters to the phase decoder
  without retiming. Its one flip-flop is the path toggle, clocked at ref's
  falling edge.
lpf
  ``vctrl c1n vss``: R (rppd) vctrl to c1n, C1 (cap_cmim) c1n to vss, C2
  (cap_cmim) vctrl to vss.
v2i
  ``vdd vss vctrl vref ib ita itb``: ib from the bias; ita, itb the tuning
  currents sourced into the ring's tail diodes; vref is vmid.
ring
  ``vdd vddl vss ita itb b0 b1 b2 b3 b4 sb op on``: b0..b4 *L* band code (band 0
  lowest); sb *L* standby, which opens the switches at the tails' sources
  while ita and itb keep flowing in the diodes; op, on the differential output
  of one stage, loaded by cml_div4, cml_buf and the second cml2cmos.
cml_div4
  ``vdd vss ib inp inn op on``: divide by 4, CML in and out.
cml2cmos
  ``vdd vddl vss ib inp inn out``: CML in, *L* out, duty 45 to 55 %.
tspc_div
  ``vddl vss clk s0 s1 s2 hold fdiv``: divide by M = 4 + s (s2 s1 s0 = 0..4);
  hold *L* stops the count synchronously and releases it in the state that
  cancels its latency.
cml_buf
  ``vdd vss ib inp inn op on``: CML driver for the clock net (100 fF and
  200 um of wire).

Levels (spice/, hand-written)
-----------------------------
cp_sampler
  ``vdd vddl vss ib up dn t0 t1 t2 t3 ref m1 m0 ps1 ps0 vlo vmid vhi vctrl c1n``:
  cp, sampler and nonoverlap; the one drawn cell.
pll_core
  the whole synthesizer below the logic.
