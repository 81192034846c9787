Divider release, replica of the chain's latency
===============================================

The detector takes the reference through div_replica, a copy of the chain's
path from a reference edge to an fdiv edge, so the latency and its spread over
corners cancel. tspc_div releases cml_div4 through holdc, whose legs go as 1/M
to add half a ring period. The release run at tt (trap, schematic) gave -18
and -329 ps at M = 4 and -140 and +17 ps at M = 8, late flag clear. The legs
gave 0.9 ns / M where 1.25 ns / M was wanted, which left the M = 4 window at
about -400 to +225 ps (centre -87 ps), beyond half a ring period (312.5 ps) for
some ring phases. ff and ss found no operating point with trap.

These runs are of benches/wakerelease.py on the schematic, at commit 6a81675
on branch centre, recorded in that branch's doc/runs/release.rst. The design
is not in the released tree.
