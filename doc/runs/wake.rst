Wake on transistors
===================

The ring's wake from standby was run on transistors by ``python3
benches/wake.py`` (``make wake``), outside CI, at commit 8a40871a657ef9e8d04ada53c867aa13d13b479b, with
these uncommitted changes to cells/, spice/, benches/ and rtl/ at the time::

  M benches/wake.py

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

======  ====  =======  ==========  ==============  ======  ======  ======  ======  ======  ======  ======
corner  band  vctrl    ring        run             30 ns   50 ns   75 ns   100 ns  150 ns  200 ns  200 ns
======  ====  =======  ==========  ==============  ======  ======  ======  ======  ======  ======  ======
tt      9     1.668 V  1.7098 GHz  transistors     +40.1   -175.7  -160.6  -140.7  -103.9  -71.5   -71.5
                                   cheap estimate  +281.7  -8.1    -8.6    -7.3    -4.2    -2.4    -2.4
ss      9     1.639 V  1.4274 GHz  transistors     +129.4  -118.5  -96.5   -83.3   -61.7   -42.7   -42.7
                                   cheap estimate  +491.4  -6.0    -7.6    -7.0    -4.5    -2.7    -2.7
ff      9     1.706 V  2.0880 GHz  transistors     +88.5   -176.9  -178.3  -157.6  -115.5  -76.2   -76.2
                                   cheap estimate  +151.0  -9.7    -9.4    -7.3    -3.7    -1.9    -1.9
======  ====  =======  ==========  ==============  ======  ======  ======  ======  ======  ======  ======

* tt: the first rising edge of the ring -19.8 ns after sb falls (kicked at 2 ns); the cheap estimate starts the ring at 3.9 ns; the ring over fdiv after the release 16.000 (16 expected)
* ss: the first rising edge of the ring -20.0 ns after sb falls (kicked at 2 ns); the cheap estimate starts the ring at 4.5 ns; the ring over fdiv after the release 16.001 (16 expected)
* ff: the first rising edge of the ring -19.9 ns after sb falls (kicked at 2 ns); the cheap estimate starts the ring at 3.5 ns; the ring over fdiv after the release 16.000 (16 expected)

CPU time
--------

CPU time of each corner's simulators (one ngspice thread each); the corners ran side by side, each in its own process, the cheap estimate's four decks side by side before the whole run.

======  =================  ======================  ========
corner  whole run CPU (s)  cheap estimate CPU (s)  wall (s)
======  =================  ======================  ========
tt      1286               107                     1531
ss      1252               136                     1579
ff      1333               143                     1709
======  =================  ======================  ========
