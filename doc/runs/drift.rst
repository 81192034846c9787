Temperature drift after the band search
=======================================

The band search runs once, at whatever temperature the die has when the
loop is calibrated, and the codes are kept while the die warms or cools. This
record takes the worst case of that: the band that the search picks at one
end of the temperature range (-40 C or 105 C), then the lock voltage that the
same band needs at the other end. It was made by ``python3 benches/drift.py``
(``make drift``) for the tt, ss and ff corners (each with its own passives,
HBT corner and supplies, at both temperatures) and M = 4 to 8.

The search is tuning.band_search on the transistor ring (ring, v2i, bias and
the three real loads, the oscillator deck of bench vco) at the bias's own vmid
at that temperature. At the other temperature the kept band is run at
0.9 V, that temperature's vmid and 2.4 V, and the target is met on the
quadratic through the three points (tuning.lock_point). A target beyond the
curve's ends has its lock voltage extrapolated along the last chord and is a
failure. The margin is the distance to the nearer end of the control window
(0.9 to 2.4 V). Every figure is from the schematic with estimated wire loads.

The run was made at commit b9a9b9773eaead080ebdd60b20c2c46473689abc. Uncommitted changes to cells/,
spice/ and benches/ at the time (``git status --short``)::

   M cells/cml2cmos.sch
   M cells/cp.sch

The bench code (the oscillator deck in benches/decks.py, its reading in
benches/oscbench.py and benches/measure.py, and the search in
benches/tuning.py) was that of the commit, with this script beside it,
because the working copies of benches/ were being changed at the time.
The cells were netlisted from the working tree as listed above.

At ff and 105 C every oscillator point of the first run stopped with a time
step too small in the VBIC devices (18 points, 424 s of CPU), while band 8 at
vmid ran and oscillated (2.041 GHz) with the deck's largest step at 2 ps
in place of 7 ps. The ff rows below therefore come from a second run of
the same search and reading by hand, with the largest step of every 105 C
deck set to 2 ps (the -40 C decks as written). Some 105 C points stopped
even so, and they are listed below the table.

Results
-------

======  =  ====  ===========  ===============  =======  =========================  =========  ========  ======
corner  M  band  searched at  f at vmid there  read at  f at 0.9 / vmid / 2.4 V    lock       margin    result
======  =  ====  ===========  ===============  =======  =========================  =========  ========  ======
tt      4  8     -40 C        1.594 GHz        105 C    1.515 / 1.671 / 1.876 GHz  1.354 V    +0.454 V  pass
tt      5  15    -40 C        2.024 GHz        105 C    1.941 / 2.150 / 2.425 GHz  1.151 V    +0.251 V  pass
tt      6  19    -40 C        2.402 GHz        105 C    2.315 / 2.567 / 2.897 GHz  1.194 V    +0.294 V  pass
tt      7  22    -40 C        2.763 GHz        105 C    2.653 / 2.931 / 3.285 GHz  1.338 V    +0.438 V  pass
tt      8  25    -40 C        3.207 GHz        105 C    3.035 / 3.326 / 3.682 GHz  1.363 V    +0.463 V  pass
tt      4  7     105 C        1.604 GHz        -40 C    1.395 / 1.537 / 1.699 GHz  1.969 V    +0.431 V  pass
tt      5  13    105 C        1.993 GHz        -40 C    1.705 / 1.882 / 2.085 GHz  2.109 V    +0.291 V  pass
tt      6  17    105 C        2.366 GHz        -40 C    2.000 / 2.211 / 2.454 GHz  2.247 V    +0.153 V  pass
tt      7  21    105 C        2.804 GHz        -40 C    2.382 / 2.632 / 2.919 GHz  2.111 V    +0.289 V  pass
tt      8  24    105 C        3.218 GHz        -40 C    2.781 / 3.068 / 3.392 GHz  1.981 V    +0.419 V  pass
ss      4  13    -40 C        1.570 GHz        105 C    1.515 / 1.668 / 1.889 GHz  1.346 V    +0.446 V  pass
ss      5  19    -40 C        2.005 GHz        105 C    1.950 / 2.151 / 2.438 GHz  1.114 V    +0.214 V  pass
ss      6  23    -40 C        2.412 GHz        105 C    2.326 / 2.550 / 2.859 GHz  1.173 V    +0.273 V  pass
ss      7  26    -40 C        2.830 GHz        105 C    2.677 / 2.910 / 3.215 GHz  1.315 V    +0.415 V  pass
ss      8  28    -40 C        3.142 GHz        105 C    2.906 / 3.130 / 3.418 GHz  1.838 V    +0.562 V  pass
ss      4  12    105 C        1.612 GHz        -40 C    1.381 / 1.518 / 1.675 GHz  2.054 V    +0.346 V  pass
ss      5  17    105 C        1.980 GHz        -40 C    1.675 / 1.844 / 2.038 GHz  2.260 V    +0.140 V  pass
ss      6  21    105 C        2.351 GHz        -40 C    1.998 / 2.199 / 2.428 GHz  2.313 V    +0.087 V  pass
ss      7  25    105 C        2.794 GHz        -40 C    2.448 / 2.685 / 2.951 GHz  1.986 V    +0.414 V  pass
ss      8  29    105 C        3.212 GHz        -40 C    3.027 / 3.284 / 3.563 GHz  1.412 V    +0.512 V  pass
ff      4  1     -40 C        1.587 GHz        105 C    1.483 / 1.637 / 1.816 GHz  1.537 V    +0.637 V  pass
ff      5  9     -40 C        2.003 GHz        105 C    1.893 / 2.104 / 2.353 GHz  1.349 V    +0.449 V  pass
ff      6  14    -40 C        2.382 GHz        105 C    2.268 / 2.530 / 2.841 GHz  1.345 V    +0.445 V  pass
ff      7  18    -40 C        2.812 GHz        105 C    2.696 / 3.015 / 3.390 GHz  1.200 V    +0.300 V  pass
ff      8  21    -40 C        3.201 GHz        105 C    3.060 / 3.410 / 3.813 GHz  1.260 V    +0.360 V  pass
ff      4  0     105 C        1.597 GHz        -40 C    1.403 / 1.549 / 1.716 GHz  1.924 V    +0.476 V  pass
ff      5  none  105 C        none             -40 C    none / none / none GHz     no search  none      FAIL
ff      6  none  105 C        none             -40 C    none / none / none GHz     no search  none      FAIL
ff      7  16    105 C        2.783 GHz        -40 C    2.336 / 2.597 / 2.898 GHz  2.186 V    +0.214 V  pass
ff      8  19    105 C        3.126 GHz        -40 C    2.629 / 2.923 / 3.261 GHz  2.284 V    +0.116 V  pass
======  =  ====  ===========  ===============  =======  =========================  =========  ========  ======

The least margin is +0.087 V (ss, M = 6, band 21 searched at 105 C and read at -40 C).

Oscillator points that could not be simulated, as ngspice reported them:

* ff_p105 band 7: osc008_b07.sp: time step too small at 7.11 ns in xdiv.xqd2m1
* ff_p105 band 12: osc009_b12.sp: time step too small at 6.21 ns in xdiv.xqd2m1

2 of 30 cases fail.

CPU time
--------

ngspice's CPU time, one deck at a time with one thread, with each oscillator
point simulated once.

======  =================  ===============
corner  oscillator points  ngspice CPU (s)
======  =================  ===============
tt      58                 722
ss      57                 644
ff      49                 1272
all     164                2637
======  =================  ===============
