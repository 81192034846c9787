Crossings
=========

Each block's shortest unit bench was run once at the crossings of the
specification's ranges, outside CI, by ``python3 benches/crossings.py``
(``make crossings``). The decks are the unit decks in benches/unit/ as they
stood, with a corner header of the crossing in place of a locked corner's and
the netlisted cells copied at the start of the run. Every figure is from the
schematic with estimated wire loads (no extracted layout).

The run was made at commit 6d357817873bd074743c82f0bb51468bd915941e. Uncommitted changes to cells/,
spice/ and benches/unit/ at the time (``git status --short``)::

   M benches/unit/cml_div4_tb.sp
   M benches/unit/nov_modes.sp

=========  =========================================================
crossing   models and supplies
=========  =========================================================
slow_cold  ss devices (hbt wcs), wcs passives, -40 C, 3.135 / 1.14 V
fast_hot   ff devices (hbt bcs), bcs passives, 105 C, 3.135 / 1.14 V
ss_bcs     ss devices (hbt wcs), bcs passives, 27 C, 3.3 / 1.2 V
ff_wcs     ff devices (hbt bcs), wcs passives, 27 C, 3.3 / 1.2 V
=========  =========================================================

The decks of the pump, the ring with its loads, cml_div4 and cml_buf feed ib
from an ideal source, and vco_ends feeds v2i's vref (vmid) from one. At a
crossing each of these takes the figure that bias_dc gave at the same crossing
(the output that feeds that block) in place of the deck's 20 uA or 1.65 V, so
a shift of the bias reaches the blocks that receive it. cml2cmos_tb carries
the bias itself. The other decks take no bias.

The criterion of each deck is the one its own deck or the block's design notes
give, or a limit of the project where the notes give none. A deck whose
transient stopped, or whose measures found no edge, fails and shows what it
printed.

bias_dc
  Both preset steps are within 0.36-0.44 V (the bias notes' 10 %), and vlo and vhi lie inside
  the control window of 0.9-2.4 V. The bias notes set no tolerance on ib_*. Its figures are
  carried into the decks named above, so a shift of the current is judged by the blocks that
  receive it.
pfd_late
  The late flag is set for 4 ns of either sign and held through the cycle, and clear for 0.5 ns
  and in lock, as the deck reads it. The reset pulse is 150-400 ps (the plan's).
cp_tran
  With out at 1.65, 0.9 and 2.4 V, 1 ns UP and DN pulses give 36-60 fC, lone 250 ps pulses give
  over 5 fC, and equal 250 ps pulses leave a net charge within 4.8 fC (100 ps at 48 uA, the lock
  row's bound on static phase). The 36-60 fC band is set for this run and holds whatever ib the
  bias gives, since the trim was planned around 48 uA at code 7.
samp_leak
  vctrl and C1's node together lose under 100 pA in standby at 0.9 and 2.4 V (the leakage
  budget).
nov_modes
  The switches are in the mode table's states in preset, transparent, standby and preset to vhi,
  the gap is 150-300 ps (the plan's), and the lower gate of each Cs stays under 0.5 V through
  the swaps (the deck's).
vco_ends
  Band 0 at 0.9 V runs at most at 1.6 GHz and band 31 at 2.4 V at least at 3.2 GHz (the band
  rows), each oscillating with over 0.2 V differential, and V_CE is at most 1.5 V.
cml_div4_tb
  It divides by 4 (within 1 %) at every input of the deck up to 5.4 GHz (the plan's top at ff),
  with V_CE at most 1.5 V.
cml2cmos_tb
  Driven at 3.2 GHz, the duty over eight periods is 45-55 % (the plan's) from 30 ns on and 100
  ns after a wake from standby, and V_CE is at most 1.5 V in use and in standby.
tspc_div_m
  Each of M = 4..8 counts within 0.01 cycle at 1.35 GHz, and fdiv stays under a tenth of vddl in
  hold.
cml_buf_tb
  The far end of the clock net swings at least 300 mV a side at 3.2 GHz (the cml_buf notes'
  limit), with V_CE at most 1.5 V.

Results
-------

==========  ===========  =========  ====================================================================================================================  ======
block       deck         crossing   figure                                                                                                                result
==========  ===========  =========  ====================================================================================================================  ======
bias        bias_dc      slow_cold  ib 14.94-14.98 uA, vlo/vmid/vhi 1.251/1.651/2.038 V, steps 0.400/0.387 V                                              pass
pfd         pfd_late     slow_cold  late a..e 10001, reset pulse 326/318 ps                                                                               pass
cp          cp_tran      slow_cold  1 ns UP/DN 43.8/43.6, 45.5/43.0, 42.1/44.7 fC, lock net -0.09/+0.37/+0.13 fC (out 1.65/0.9/2.4 V), fed ib 14.9 uA     pass
sampler     samp_leak    slow_cold  vctrl + C1 lose 0.00156 pA at 0.9 V, 0.00431 pA at 2.4 V                                                              pass
nonoverlap  nov_modes    slow_cold  gap 255-258 ps, overlap 8 mV                                                                                          pass
ring, v2i   vco_ends     slow_cold  band 0 at 0.9 V 0.966 GHz, band 31 at 2.4 V 3.863 GHz, V_CE 0.99 V, fed ib 15.0 uA, vref 1.651 V                      pass
cml_div4    cml_div4_tb  slow_cold  divides by 4 at 9 of 9 inputs, 0.5-10 GHz, V_CE 1.17 V, fed ib 15.0 uA                                                pass
cml2cmos    cml2cmos_tb  slow_cold  duty at 3.2 GHz no duty (edges missing) after 30 ns, 41.7 % 100 ns after wake, V_CE 1.16 V (ngspice reported errors)  FAIL
tspc_div    tspc_div_m   slow_cold  M 4..8 counts 4.00/5.00/6.00/7.00/8.00, fdiv in hold 0 mV                                                             pass
cml_buf     cml_buf_tb   slow_cold  swing at 3.2 GHz 266 mV a side, V_CE 1.44 V, fed ib 15.0 uA                                                           FAIL
bias        bias_dc      fast_hot   ib 29.02-29.09 uA, vlo/vmid/vhi 1.281/1.692/2.100 V, steps 0.412/0.408 V                                              pass
pfd         pfd_late     fast_hot   late a..e 10001, reset pulse 223/216 ps                                                                               pass
cp          cp_tran      fast_hot   1 ns UP/DN 74.2/73.7, 77.2/73.3, 69.3/73.1 fC, lock net +0.05/+0.10/+0.41 fC (out 1.65/0.9/2.4 V), fed ib 29.0 uA     FAIL
sampler     samp_leak    fast_hot   vctrl + C1 lose 0.336 pA at 0.9 V, 0.725 pA at 2.4 V                                                                  pass
nonoverlap  nov_modes    fast_hot   gap 291-294 ps, overlap 17 mV                                                                                         pass
ring, v2i   vco_ends     fast_hot   band 0 at 0.9 V 1.464 GHz, band 31 at 2.4 V 5.137 GHz, V_CE 0.93 V, fed ib 29.1 uA, vref 1.692 V                      pass
cml_div4    cml_div4_tb  fast_hot   divides by 4 at 9 of 9 inputs, 0.5-10 GHz, V_CE 1.08 V, fed ib 29.1 uA                                                pass
cml2cmos    cml2cmos_tb  fast_hot   duty at 3.2 GHz 49.5 % after 30 ns, 49.5 % 100 ns after wake, V_CE 1.33 V                                             pass
tspc_div    tspc_div_m   fast_hot   M 4..8 counts 4.00/5.00/6.00/7.00/8.00, fdiv in hold 0 mV                                                             pass
cml_buf     cml_buf_tb   fast_hot   swing at 3.2 GHz 511 mV a side, V_CE 0.88 V, fed ib 29.1 uA                                                           pass
bias        bias_dc      ss_bcs     ib 24.73-24.80 uA, vlo/vmid/vhi 1.311/1.731/2.145 V, steps 0.420/0.414 V                                              pass
pfd         pfd_late     ss_bcs     late a..e 10001, reset pulse 299/291 ps                                                                               pass
cp          cp_tran      ss_bcs     1 ns UP/DN 69.1/67.9, 71.4/67.4, 65.0/67.5 fC, lock net +0.10/+0.50/+0.68 fC (out 1.65/0.9/2.4 V), fed ib 24.7 uA     FAIL
sampler     samp_leak    ss_bcs     vctrl + C1 lose 0.0166 pA at 0.9 V, 0.0532 pA at 2.4 V                                                                pass
nonoverlap  nov_modes    ss_bcs     gap 273-276 ps, overlap 11 mV                                                                                         pass
ring, v2i   vco_ends     ss_bcs     band 0 at 0.9 V 1.399 GHz, band 31 at 2.4 V 4.980 GHz, V_CE 0.99 V, fed ib 24.8 uA, vref 1.731 V                      pass
cml_div4    cml_div4_tb  ss_bcs     divides by 4 at 9 of 9 inputs, 0.5-10 GHz, V_CE 1.15 V, fed ib 24.8 uA                                                pass
cml2cmos    cml2cmos_tb  ss_bcs     duty at 3.2 GHz 48.5 % after 30 ns, 48.5 % 100 ns after wake, V_CE 1.28 V                                             pass
tspc_div    tspc_div_m   ss_bcs     M 4..8 counts 4.00/5.00/6.00/7.00/8.00, fdiv in hold 0 mV                                                             pass
cml_buf     cml_buf_tb   ss_bcs     swing at 3.2 GHz 419 mV a side, V_CE 1.07 V, fed ib 24.8 uA                                                           pass
bias        bias_dc      ff_wcs     ib 16.70-16.74 uA, vlo/vmid/vhi 1.198/1.581/1.965 V, steps 0.384/0.384 V                                              pass
pfd         pfd_late     ff_wcs     late a..e 10001, reset pulse 201/195 ps                                                                               pass
cp          cp_tran      ff_wcs     1 ns UP/DN 41.8/41.8, 43.5/41.3, 40.8/42.3 fC, lock net -0.43/-0.20/+0.14 fC (out 1.65/0.9/2.4 V), fed ib 16.7 uA     pass
sampler     samp_leak    ff_wcs     vctrl + C1 lose 0.018 pA at 0.9 V, 0.0393 pA at 2.4 V                                                                 pass
nonoverlap  nov_modes    ff_wcs     gap 228-230 ps, overlap 13 mV                                                                                         pass
ring, v2i   vco_ends     ff_wcs     band 0 at 0.9 V 0.961 GHz, band 31 at 2.4 V 3.945 GHz, V_CE 0.93 V, fed ib 16.7 uA, vref 1.581 V                      pass
cml_div4    cml_div4_tb  ff_wcs     divides by 4 at 9 of 9 inputs, 0.5-10 GHz, V_CE 1.11 V, fed ib 16.7 uA                                                pass
cml2cmos    cml2cmos_tb  ff_wcs     duty at 3.2 GHz 49.2 % after 30 ns, 50.5 % 100 ns after wake, V_CE 1.15 V                                             pass
tspc_div    tspc_div_m   ff_wcs     M 4..8 counts 4.00/5.00/6.00/7.00/8.00, fdiv in hold 0 mV                                                             pass
cml_buf     cml_buf_tb   ff_wcs     swing at 3.2 GHz 332 mV a side, V_CE 1.18 V, fed ib 16.7 uA                                                           pass
==========  ===========  =========  ====================================================================================================================  ======

4 of 40 cases fail.

Three of the four failures come from the bias's current, which the decks now
take in place of an ideal 20 uA. It moves from -25 % (slow_cold) to +45 %
(fast_hot) while the presets hold (bias notes). The pump's charge follows it
above the 36-60 fC band at ss_bcs and fast_hot (cp notes), and cml_buf's
swing follows it below 300 mV at slow_cold (cml notes). These are listed, not
mended. Whether the pump trim still reaches its target at these crossings
was not run, because the loop model runs at the locked corners only.

cml2cmos fails at slow_cold on its own. Between 30 and 40 ns its output
toggles only now and then, so the deck's duty measures find too few edges.
Hand runs of the same deck (first 40 ns only) gave 0.42 V p-p at the
pre-amplifier's output with the bias's current and 0.54 V with ib topped up
to 20 uA, and the output fails in both. The sg13_lv inverters that follow
are too slow at ss, -40 C and 1.14 V for the swing they get (cml notes). Not
mended.

Two decks carry numerical settings for these runs, each with its reason in a
comment. nov_modes has ``.options rshunt=1e12``, because on the former cells
its operating point failed at ss_bcs. A hand run of the present cells without
it at ss_bcs converged only by source stepping after gmin stepping failed,
and gave no error. cml_div4_tb caps its step at 2 ps in place of 10 ps,
because at fast_hot and ff_wcs it stopped at 0.5, 1 and 2 GHz with 10 ps.
Neither changes a criterion.

cells/cml_div4.sch was changed in the tree while the run went on (keep-alive
resistors on the latches' emitters). The run used the netlists copied at its
start, from the commit named above, so that change is not in these results.
Hand runs of cml_div4_tb on the changed cell, with the same bias figures,
divided by 4 at all nine inputs at the four crossings (V_CE at most 1.21 V),
and at fast_hot and ff_wcs also with the former 10 ps step.

The CPU times below were taken while other simulations shared the machine
(load average 10 to 12 on 8 cores), which can make them longer than on an
idle machine. pfd_late and cml2cmos_tb, whose cells and decks changed since
the former run, cost 320-380 and 170-220 CPU-seconds a crossing, against
130-310 and 13-18 then.

CPU time
--------

ngspice's CPU time in seconds, one deck at a time with one thread (two
crossings side by side), 63.3 CPU-minutes in all.

===========  =========  ========  ======  ======
deck         slow_cold  fast_hot  ss_bcs  ff_wcs
===========  =========  ========  ======  ======
bias_dc      3          1         2       2
pfd_late     327        322       380     365
cp_tran      150        103       156     137
samp_leak    1          1         0       0
nov_modes    58         76        64      69
vco_ends     81         96        67      66
cml_div4_tb  96         71        77      61
cml2cmos_tb  194        171       216     176
tspc_div_m   57         53        54      37
cml_buf_tb   1          3         2       2
all          970        895       1019    915
===========  =========  ========  ======  ======
