Phase margin, attempt 2: v2i's input pair at twice the current as well
======================================================================

Change
------

On top of attempt 1, v2i's input pair was run at twice the current so that
its diode nodes keep their time constant with the wider mirrors: MN1 at
8 um (40 uA), the degeneration resistors RS1 and RS2 at half the length
(19 um), and the diodes MP1 and MP2 at 16 um. The netlists were edited by
hand for the runs and not committed.

Results
-------

ss, band 30, 1.571 V, schematic, two step runs of 27 ns (160 and 162
CPU-seconds):

================================= ========== ========== ==========
figure                            before     attempt 1  attempt 2
================================= ========== ========== ==========
delay, vctrl to frequency         6.21 ns    5.37 ns    4.33 ns
Kvco                              340 MHz/V  338 MHz/V  301 MHz/V
lag of pd1 / pd2                  2.1/2.3 ns 3.0/3.2 ns 2.0/2.2 ns
lag of itb                        5.4 ns     5.1 ns     4.1 ns
phase_margin at ss, least of rows 40.6 deg   41.4 deg   42.5 deg
================================= ========== ========== ==========

The phase margin is computed as in attempt 1. The trim would take the lower
Kvco up with a higher pump code, so the loop's gain is taken as before.

Outcome
-------

Not kept. The delay falls by 30 %, which buys 1.9 degrees, and the row
needs about 2 ns. Each node of the path (pd1 and pd2, then itb and ita)
would have to be about three times faster again. With the currents set by
the ring's tails and v2i's flicker budget (doc/attempts/jitter_2.rst), that
means shorter mirrors, which raise the tuning noise that already misses
the jitter row.
