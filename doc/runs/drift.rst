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

The run was made at commit f423bc84711aa2417abe137b01cdda3d02b43df7. Uncommitted changes to cells/,
spice/ and benches/ at the time (``git status --short``)::

  none

Results
-------

======  =  ====  ===========  ===============  =======  =========================  =======  ========  ======
corner  M  band  searched at  f at vmid there  read at  f at 0.9 / vmid / 2.4 V    lock     margin    result
======  =  ====  ===========  ===============  =======  =========================  =======  ========  ======
tt      4  8     -40 C        1.595 GHz        105 C    1.512 / 1.669 / 1.874 GHz  1.368 V  +0.468 V  pass
tt      5  15    -40 C        2.024 GHz        105 C    1.936 / 2.145 / 2.422 GHz  1.169 V  +0.269 V  pass
tt      6  19    -40 C        2.402 GHz        105 C    2.309 / 2.561 / 2.892 GHz  1.212 V  +0.312 V  pass
tt      7  22    -40 C        2.763 GHz        105 C    2.646 / 2.924 / 3.279 GHz  1.356 V  +0.456 V  pass
tt      8  25    -40 C        3.206 GHz        105 C    3.027 / 3.318 / 3.675 GHz  1.382 V  +0.482 V  pass
tt      4  7     105 C        1.601 GHz        -40 C    1.396 / 1.538 / 1.698 GHz  1.968 V  +0.432 V  pass
tt      5  13    105 C        1.990 GHz        -40 C    1.706 / 1.882 / 2.085 GHz  2.109 V  +0.291 V  pass
tt      6  17    105 C        2.361 GHz        -40 C    2.001 / 2.211 / 2.453 GHz  2.250 V  +0.150 V  pass
tt      7  21    105 C        2.797 GHz        -40 C    2.382 / 2.632 / 2.918 GHz  2.113 V  +0.287 V  pass
tt      8  24    105 C        3.211 GHz        -40 C    2.781 / 3.067 / 3.390 GHz  1.983 V  +0.417 V  pass
ss      4  14    -40 C        1.629 GHz        105 C    1.571 / 1.732 / 1.965 GHz  1.058 V  +0.158 V  pass
ss      5  19    -40 C        2.003 GHz        105 C    1.942 / 2.144 / 2.433 GHz  1.142 V  +0.242 V  pass
ss      6  23    -40 C        2.410 GHz        105 C    2.317 / 2.542 / 2.852 GHz  1.201 V  +0.301 V  pass
ss      7  26    -40 C        2.827 GHz        105 C    2.668 / 2.901 / 3.207 GHz  1.342 V  +0.442 V  pass
ss      8  28    -40 C        3.139 GHz        105 C    2.897 / 3.122 / 3.411 GHz  1.859 V  +0.541 V  pass
ss      4  12    105 C        1.607 GHz        -40 C    1.380 / 1.517 / 1.674 GHz  2.060 V  +0.340 V  pass
ss      5  17    105 C        1.974 GHz        -40 C    1.674 / 1.843 / 2.036 GHz  2.268 V  +0.132 V  pass
ss      6  22    105 C        2.451 GHz        -40 C    2.097 / 2.306 / 2.545 GHz  1.956 V  +0.444 V  pass
ss      7  25    105 C        2.786 GHz        -40 C    2.446 / 2.682 / 2.947 GHz  1.995 V  +0.405 V  pass
ss      8  29    105 C        3.205 GHz        -40 C    3.025 / 3.281 / 3.559 GHz  1.420 V  +0.520 V  pass
ff      4  1     -40 C        1.589 GHz        105 C    1.481 / 1.636 / 1.814 GHz  1.544 V  +0.644 V  pass
ff      5  9     -40 C        2.005 GHz        105 C    1.890 / 2.100 / 2.348 GHz  1.361 V  +0.461 V  pass
ff      6  14    -40 C        2.385 GHz        105 C    2.263 / 2.525 / 2.834 GHz  1.361 V  +0.461 V  pass
ff      7  18    -40 C        2.815 GHz        105 C    2.689 / 3.006 / 3.380 GHz  1.219 V  +0.319 V  pass
ff      8  21    -40 C        3.204 GHz        105 C    3.052 / 3.400 / 3.801 GHz  1.280 V  +0.380 V  pass
ff      4  0     105 C        1.595 GHz        -40 C    1.405 / 1.551 / 1.717 GHz  1.917 V  +0.483 V  pass
ff      5  8     105 C        2.037 GHz        -40 C    1.759 / 1.948 / 2.163 GHz  1.879 V  +0.521 V  pass
ff      6  13    105 C        2.426 GHz        -40 C    2.070 / 2.296 / 2.555 GHz  1.996 V  +0.404 V  pass
ff      7  16    105 C        2.776 GHz        -40 C    2.340 / 2.600 / 2.899 GHz  2.182 V  +0.218 V  pass
ff      8  20    105 C        3.281 GHz        -40 C    2.769 / 3.077 / 3.430 GHz  1.957 V  +0.443 V  pass
======  =  ====  ===========  ===============  =======  =========================  =======  ========  ======

The least margin is +0.132 V (ss, M = 5, band 17 searched at 105 C and read at -40 C).

Every lock voltage lies inside the window.

CPU time
--------

ngspice's CPU time, one deck at a time with one thread, with each oscillator
point simulated once.

======  =================  ===============
corner  oscillator points  ngspice CPU (s)
======  =================  ===============
tt      58                 779
ss      56                 715
ff      56                 693
all     170                2187
======  =================  ===============
