Divider release, replica with holdc centred at M = 4
====================================================

The replica design with hd's capacitor in tspc_div grown from 2.6 to 3.35 um a
side (about 17 fF), so that holdc falls 714, 662, 623, 598 and 573 ps after the
hold at M = 4 to 8 (benches/unit/div_release.sp, tt). The release run, now
with gear and the kit's HBTs started off, at tt gave +58.3 and -256.7 ps at
M = 4 and +127.7 and -32.8 ps at M = 8, late flag clear.
From the ring's phase at cml_div4's release the window is about -325 to
+300 ps at M = 4 and -68 to +247 ps at M = 8, so M = 4 is centred but the
window of one ring period only just fits within half a ring period. ss and ff
were not run in the time available, and bench sampler at ff still finds no
operating point in 4 of 5 samples with cml_div4's hold devices, so the row
stays open.

These runs are of benches/wakerelease.py and benches/unit/div_release.sp on
the schematic, at commit 00418b1 on branch release, recorded in that branch's
doc/runs/release.rst at 291b5eb. The design is not in the released tree.
