Model agreement, pulse path and phase generator redrawn for their wire
======================================================================

On the folded cell's extraction the model followed the 500 ps step within
24.21 % at ss (row 20 %), because the drawn pump gave 1.21 to 1.65 times its
schematic's charge and the phase generator ended the swap only 0.81 ns before
UP. This attempt redrew both for the wire they carry. The phase generator's
decode became one gate a line, the toggle's slave took both master outputs,
and the stages that drive wire were enlarged (swap done 2.55 ns before UP at
ss in make cellcheck). The pump's pulse shifters moved beside its switch
logic in the middle pair, MSA grew from 10 to 20 um, the UP and DN input
inverters to 2/4 um, and the schematic took the drawing's wire on every node
of the pulse path (11 to 36 fF in place of 2 to 3 fF).

``signoff sim signoff/euclase.toml loop sampler standby --corner tt,ss,ff``
on the extraction of that cell met every row of those benches. The model
followed the step within 13.87, 13.96 and 17.15 % at tt, ss and ff, the loop
held within 35.56, 52.16 and 46.47 ps, spur_ref read -45.40, -46.45 and
-42.40 dBc, the 50 MHz spur -51.42, -54.16 and -50.42 dBc at worst over five
mismatch samples, and standby_relock 1.465, 1.515 and 1.335 us. DRC, LVS and
bench leak passed (``signoff run signoff/cp_sampler.toml``, SIGNOFF PASS).

It did not land, because ``signoff sim signoff/euclase.toml pump pumpdet``
on the same tree missed two rows that the present pump meets: pump_offset
read 35.25, 58.59 and 19.88 ps at tt, ss and ff (row 20 ps, 7.68, 13.03 and
11.74 ps now), and pump_detector_offset 18.05, 36.37 and 3.43 ps (row
+-20 ps, -1.72, 15.63 and -10.50 ps now). With the drawing's wire in the
schematic the UP and DN pulse paths no longer match: up and upb_l run side by
side for 58 um (11.3 fF between them) where dn and dnb_l are two tracks
apart, and the pulse path's rising and falling delays differ by about 400 ps
at tt. The lock phase grew with it (14.21 to 35.56 ps at tt). The pulse path
must be made symmetric in both the drawing and its wire before the design
can land.

These runs are at fdc9ca4 on branch cell2 (the merge of branches phases at
4ca4dda and pulse at 58cdbae), by hand. The design is not in the released tree.
