Wake on transistors
===================

The ring's wake from standby was run on transistors by ``python3
benches/wake.py`` (``make wake``), outside CI, at commit 722fcefb70220b8e2e156093e692b5fb62358084, with
these uncommitted changes to cells/, spice/, benches/ and rtl/ at the time::

  none

Each run holds the bias, v2i, the ring with its real loads (cml_div4 with
cml2cmos and tspc_div at M = 4, cml_buf on the clock net, cml2cmos for
clkcmos on the fabric's load) from their operating point in standby at
105 C. sb falls at 20 ns and tspc_div is released
WAKE_WAIT = 20 reference cycles (200 ns) later. The
control voltage is the bias's own vmid through 1 kOhm, and the band is the
one whose rough frequency is nearest 1.6 GHz. A 400 uA kick of 100 ps into op
2 ns after sb falls stands for the noise that starts a real
ring. Every figure is from the schematic with estimated wire loads.

The error is the ring's mean frequency over 20 ns around each time after sb
falls, in ppm of its mean over 300 to
400 ns. The cheap estimate is bench standby's method
(pll.wake_estimate) at the same corner, band and control voltage: bias, v2i
and the still ring from standby, turned into frequency by the ring's
sensitivities, averaged over the same windows.

Results (ppm)
-------------

======  ====  =======  ==========  ==============  ======  ======  =====  ======  ======  ======
corner  band  vctrl    ring        run             30 ns   50 ns   75 ns  100 ns  150 ns  200 ns
======  ====  =======  ==========  ==============  ======  ======  =====  ======  ======  ======
tt      9     1.668 V  1.7010 GHz  transistors     -29.1   -94.0   -34.4  -14.4   -4.6    +0.0
                                   cheap estimate  +279.8  -7.9    -8.5   -7.3    -4.2    -2.4
ss      9     1.639 V  1.4213 GHz  transistors     -38.3   -136.2  -51.0  -22.2   -5.9    -2.1
                                   cheap estimate  +488.2  -5.8    -7.5   -6.9    -4.5    -2.7
ff      9     1.706 V  2.0750 GHz  transistors     +0.7    -64.1   -22.4  -10.0   -3.9    +0.2
                                   cheap estimate  +150.0  -9.6    -9.4   -7.3    -3.7    -1.9
======  ====  =======  ==========  ==============  ======  ======  =====  ======  ======  ======

* tt: the first rising edge of the ring 3.7 ns after sb falls (kicked at 2 ns); the cheap estimate starts the ring at 3.9 ns; the ring over fdiv after the release 16.000 (16 expected)
* ss: the first rising edge of the ring 5.4 ns after sb falls (kicked at 2 ns); the cheap estimate starts the ring at 4.5 ns; the ring over fdiv after the release 16.000 (16 expected)
* ff: the first rising edge of the ring 2.9 ns after sb falls (kicked at 2 ns); the cheap estimate starts the ring at 3.5 ns; the ring over fdiv after the release 16.000 (16 expected)

At the release the whole wake and the cheap estimate agree within 3 ppm at
every corner. Before the release they part: in the first 100 ns the
transistor ring runs up to 136 ppm slow where the estimate, which reads the
tails alone, has it within 10 ppm. Two effects that the tails do not carry
explain it. The ring's transistors heat within tens of nanoseconds of the
tails' return: a hand run at tt of the same deck before the bleeders, with
the ring's HBTs without self-heating, had the ring 430 ppm fast at 50 ns
(against its mean from 180 to 260 ns), where the run with self-heating was
slow. The off bits' bank
plates, pushed below vss when the ring's nodes fall from vdd, come back
through their bleeders with time constants of 20 to 40 ns.

A first run of this record, at 8a40871, before the ring had its bleeders,
found the ring 72, 43 and 76 ppm slow at the release at tt, ss and ff, still
decaying after 300 ns, with the cheap estimate at 2 to 3 ppm. The off bits'
plates then crept back over microseconds (doc/design_notes/wake.rst).

The whole run costs 16 to 19 CPU-minutes a corner against about 2 for the
estimate, which is why bench standby runs the estimate.

CPU time
--------

CPU time of each corner's simulators (one ngspice thread each); the corners ran side by side, each in its own process, the cheap estimate's four decks side by side before the whole run.

======  =================  ======================  ========
corner  whole run CPU (s)  cheap estimate CPU (s)  wall (s)
======  =================  ======================  ========
tt      1093               127                     1223
ss      951                110                     1228
ff      1129               138                     1355
======  =================  ======================  ========
