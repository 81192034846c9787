Divider chain entering standby
==============================

benches/unit/div_standby.sp, schematic: sb and hold rise together (1 kOhm,
100 ps edges, mid-swing at 25.05 ns) while the bias cuts ib_div and ib_c2c1,
and a ring-like CML stage with its own ideal bias keeps clocking cml_div4 at
3.2 GHz, so the chain's clock stops only as its currents fall. tspc_div runs
at M = 8 (all four flip-flops in the count). cml_div4's hold comes from a
source of the same timing (see the deck). Times are from hold's mid-swing.
The runs were made with slave 2's reset device in cml_div4 at 8 um; at the
4 um now in the cell it loads rst less, which changes nothing of tspc_div's.
tt and ff ran by ``make unit DECK=benches/unit/div_standby.sp CORNER=...``;
ss (105 C) by the same deck with the kit's 37 HBTs started off (``alter
@...[off]=1``, the devices benches/decks.py's bipolar_devices names), since
its operating point does not converge otherwise.

================================ ========== ========== ==========
figure                           tt         ss         ff
================================ ========== ========== ==========
q1, q2, q3 at 0 (last crossing)  0.33 ns    0.47 ns    0.22 ns
ck at 0                          0.19 ns    0.28 ns    0.12 ns
q0 at 1                          before     before     before
worst level after that, q0 (V)   1.199      1.139      1.259
worst level after that, q1-q3    16 mV      20 mV      7 mV
worst level after that, ck       6 mV       7 mV       6 mV
cml_div4's rst at 2 V            2.01 ns    2.99 ns    1.39 ns
last dclk edge                   2.34 ns    3.51 ns    1.27 ns
================================ ========== ========== ==========

tspc_div is in its held state (q0 = 1, q1 to q3 = 0, ck low) at least
1.0 ns before its clock stops at every corner (1.05 ns at ff, 2.0 ns at tt,
3.0 ns at ss), and stays there while the clock still runs. cml_div4's state
is not kept through standby, where it has no current; it is held again for
the half cycle before every release.
