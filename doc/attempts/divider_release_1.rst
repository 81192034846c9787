Divider release, first design
=============================

The whole chain (cml_div4, cml2cmos, tspc_div) was held and released on a
rising reference edge, with no delay before cml_div4's release. The release
run on transistors at tt gave -668 and -360 ps at M = 4 and +507 and +664 ps
at M = 8 (two ring phases each), and at ff -808 ps at M = 4 with the late flag
set. The chain's latency from the reference edge (1.5 to 1.8 ns at tt, moving
by about a third over the corners) is wider than half a ring period, so no
fixed delay can centre it at every corner. Its hold devices in cml_div4 also
left bench sampler's oscillator decks at ff without an operating point in one
to three of five mismatch samples. The design was reverted.

These runs are of benches/wakerelease.py on the schematic, at commit f6f498a
(the merge of this design, reverted by 694e85f). The design is not in the
released tree.
