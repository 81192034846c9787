Divider release on transistors
==============================

``python3 benches/wakerelease.py --corner tt --band 8 --m 4 --vctrl 1.637
--kick 10e-12 322e-12`` and ``--band 25 --m 8 --vctrl 1.617 --kick 10e-12
166e-12``, and at ff as below, schematic, on the cells of this tree. The transistor ring runs at
the held control voltage with its loads, the chain runs free from the
operating point, the logic's two release flip-flops (the kit's standard
cells, clocked by the detector's buffered reference) hold it from 16.4 ns and
release it at 21.39 ns, 0.39 ns after the reference edge at 21 ns, and the
detector leaves reset at 26 ns. The first compared feedback edge is read
against the reference edge at 31 ns. The two kicks of each M start the ring
half a ring period apart. The band's lock voltages were taken from a blocks
run at tt, and the ring ran 1,400 ppm slow at M = 8 and 750 ppm fast at M = 4,
which moves the offsets by 14 and 8 ps. cml_div4's release is not delayed
by the centring delay, which the cell does not have yet. The table is from
slave 2's reset device at 8 um; at 4 um, the width now in the cell, the runs
with the kick at 10 ps gave -668.6 ps at M = 4 and +506.6 ps at M = 8.

====== ====== ========= ================= ============== =====================
M      kick   ring      first pair        late flag      feedback edges before
                                                         the detector's release
====== ====== ========= ================= ============== =====================
4      10 ps  1.601 GHz -668.2 ps         clear          0
4      322 ps 1.601 GHz -359.5 ps         clear          0
8      10 ps  3.195 GHz +507.3 ps         clear          0
8      166 ps 3.195 GHz +663.5 ps         clear          0
====== ====== ========= ================= ============== =====================

The offsets of each M differ by half a ring period, as the kicks do, so the
chain's release itself adds no spread. Over all ring phases the first pair
falls within -980 to -43 ps at M = 4 and within +351 to +820 ps at M = 8
(each window is one ring period wide, and two samples place it only to a
quarter period). At M = 4 that comes within 20 ps of the late flag's 1 ns at
tt, so some phase not run may set it. Centred, M = 4 needs 0.36 to
0.67 ns more before cml_div4's release, and M = 8 is 0.51 to 0.66 ns late
already, which a delay cannot mend (doc/design_notes/divider.rst). CPU time: 487 s for the
four runs (about 120 s each, 10 ps largest step, 36.5 ns), with KLU, which the
script no longer asks for, since KLU is kept to the loop's two long runs.

At ff (-40 C) the bands and lock voltages were measured first on the
oscillator deck (band 1 at 1.734 V for M = 4, band 21 at 1.688 V for M = 8,
vlo, vmid and vhi from the bias), and one run of each M was made with the
kick at 10 ps (429 CPU-seconds for the band points and both runs). Repeated
with slave 2's reset device at 4 um (281 CPU-seconds for the two runs):

====== ====== ========= ================= ============== =====================
M      kick   ring      first pair        late flag      feedback edges before
                                                         the detector's release
====== ====== ========= ================= ============== =====================
4      10 ps  1.601 GHz -807.6 ps         **set**        0
8      10 ps  3.197 GHz -3.8 ps           clear          0
====== ====== ========= ================= ============== =====================

The chain is faster at ff, so M = 4 is earlier still and its late flag fires
(ff sets it from 0.8 ns); M = 8, late at tt, is centred there by chance. A
wake at M = 4 and ff would therefore lose its first lock window, as in the
design review's case C2, until the centring delay is built.

At ss (105 C) the same deck, with the kit's HBTs started off as at 105 C
elsewhere, finds no operating point ("timestep too small" at the bias's
HBT). The run is therefore not part of bench standby, whose corners are all
at 105 C.
