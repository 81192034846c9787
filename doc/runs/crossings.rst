Crossings
=========

Each block's shortest unit bench was run once at the crossings of the
specification's ranges, outside CI, by ``python3 benches/crossings.py``
(``make crossings``). The decks are the unit decks in benches/unit/ as they
stood, with a corner header of the crossing in place of a locked corner's and
the netlisted cells copied at the start of the run. Every figure is from the
schematic with estimated wire loads (no extracted layout).

The run was made at commit 760e3d6caa96fd33b2c3d1ee60961b7c3bd40d2b. Uncommitted changes to cells/,
spice/ and benches/unit/ at the time (``git status --short``)::

  none

=========  =========================================================
crossing   models and supplies
=========  =========================================================
slow_cold  ss devices (hbt wcs), wcs passives, -40 C, 3.135 / 1.14 V
fast_hot   ff devices (hbt bcs), bcs passives, 105 C, 3.135 / 1.14 V
ss_bcs     ss devices (hbt wcs), bcs passives, 27 C, 3.3 / 1.2 V
ff_wcs     ff devices (hbt bcs), wcs passives, 27 C, 3.3 / 1.2 V
=========  =========================================================

The criterion of each deck is the one its own deck or the block's design notes
give, or a limit of the project where the notes give none. A deck whose
transient stopped, or whose measures found no edge, fails and shows what it
printed.

bias_dc
  Both preset steps are within 0.36-0.44 V (the bias notes' 10 %), every ib_* within 16-24 uA
  and vmid within 1.60-1.70 V (the spread of the locked corners, set for this run).
pfd_late
  The late flag is set for 4 ns of either sign and held through the cycle, and clear for 0.5 ns
  and in lock, as the deck reads it. The reset pulse is 150-400 ps (the plan's).
cp_tran
  With out at 1.65, 0.9 and 2.4 V, 1 ns UP and DN pulses give 36-60 fC, lone 250 ps pulses give
  over 5 fC, and equal 250 ps pulses leave a net charge within 4.8 fC (100 ps at 48 uA, the lock
  row's bound on static phase). The 36-60 fC band is set for this run.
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
  The duty read after 45 ns is 45-55 % (the plan's) at 0.3, 1.35, 1.6 and 3.2 GHz.
tspc_div_m
  Each of M = 4..8 counts within 0.01 cycle at 1.35 GHz, and fdiv stays under a tenth of vddl in
  hold.
cml_buf_tb
  The far end of the clock net swings at least 300 mV a side at 3.2 GHz (the cml_buf notes'
  limit), with V_CE at most 1.5 V.

Note that the decks of the pump, the ring and the CML blocks feed ib from an
ideal 20 uA source, so a shift of the bias's own currents at a crossing
(bias_dc) is not carried into their figures.

Results
-------

==========  ===========  =========  =======================================================================================================================  ======
block       deck         crossing   figure                                                                                                                   result
==========  ===========  =========  =======================================================================================================================  ======
bias        bias_dc      slow_cold  ib 14.94-14.98 uA, vlo/vmid/vhi 1.251/1.651/2.038 V                                                                      FAIL
pfd         pfd_late     slow_cold  late a..e 10001, reset pulse 326/317 ps                                                                                  pass
cp          cp_tran      slow_cold  1 ns UP/DN 51.7/51.1, 52.3/51.9, 52.4/51.7 fC, lock net -0.01/-1.74/+3.48 fC (out 1.65/0.9/2.4 V)                        pass
sampler     samp_leak    slow_cold  vctrl + C1 lose -0.00145 pA at 0.9 V, 0.0073 pA at 2.4 V                                                                 pass
nonoverlap  nov_modes    slow_cold  gap 256-258 ps, overlap 8 mV                                                                                             pass
ring, v2i   vco_ends     slow_cold  band 0 at 0.9 V 0.992 GHz, band 31 at 2.4 V 3.978 GHz, V_CE 1.03 V                                                       pass
cml_div4    cml_div4_tb  slow_cold  divides by 4 at 9 of 9 inputs, 0.5-10 GHz, V_CE 1.19 V                                                                   pass
cml2cmos    cml2cmos_tb  slow_cold  duty at 0.3/1.35/1.6/3.2 GHz 51 % / 53 % / 60 % / no output (ngspice reported errors)                                    FAIL
tspc_div    tspc_div_m   slow_cold  M 4..8 counts 4.00/5.00/6.00/7.00/8.00, fdiv in hold 0 mV                                                                pass
cml_buf     cml_buf_tb   slow_cold  swing at 3.2 GHz 374 mV a side, V_CE 1.37 V                                                                              pass
bias        bias_dc      fast_hot   ib 29.02-29.09 uA, vlo/vmid/vhi 1.281/1.692/2.100 V                                                                      FAIL
pfd         pfd_late     fast_hot   late a..e 10001, reset pulse 223/216 ps                                                                                  pass
cp          cp_tran      fast_hot   1 ns UP/DN 46.2/45.2, 46.8/46.3, 46.7/44.3 fC, lock net +0.70/-1.87/+4.72 fC (out 1.65/0.9/2.4 V)                        pass
sampler     samp_leak    fast_hot   vctrl + C1 lose -253 pA at 0.9 V, -58.7 pA at 2.4 V                                                                      FAIL
nonoverlap  nov_modes    fast_hot   gap 291-294 ps, overlap 17 mV                                                                                            pass
ring, v2i   vco_ends     fast_hot   band 0 at 0.9 V 1.377 GHz, band 31 at 2.4 V 4.977 GHz, V_CE 0.87 V                                                       pass
cml_div4    cml_div4_tb  fast_hot   divides by 4 at 6 of 9 inputs, 0.5-10 GHz, no result at 0.5, 1, 2 GHz, V_CE 1.06 V (ngspice reported errors)             FAIL
cml2cmos    cml2cmos_tb  fast_hot   duty at 0.3/1.35/1.6/3.2 GHz 50 % / 51 % / 51 % / 52 %                                                                   pass
tspc_div    tspc_div_m   fast_hot   M 4..8 counts 4.00/5.00/6.00/7.00/8.00, fdiv in hold 0 mV                                                                pass
cml_buf     cml_buf_tb   fast_hot   swing at 3.2 GHz 385 mV a side, V_CE 1.08 V                                                                              pass
bias        bias_dc      ss_bcs     ib 24.73-24.80 uA, vlo/vmid/vhi 1.311/1.731/2.145 V                                                                      FAIL
pfd         pfd_late     ss_bcs     late a..e 10001, reset pulse 299/290 ps                                                                                  pass
cp          cp_tran      ss_bcs     1 ns UP/DN 49.4/48.2, 50.1/49.0, 49.4/47.4 fC, lock net +0.25/-1.50/+4.33 fC (out 1.65/0.9/2.4 V)                        pass
sampler     samp_leak    ss_bcs     vctrl + C1 lose -0.0478 pA at 0.9 V, 0.0295 pA at 2.4 V                                                                  pass
nonoverlap  nov_modes    ss_bcs     simulation failed: Error: Transient op failed, timestep too small; Error: The operating point could not be simulated su  FAIL
ring, v2i   vco_ends     ss_bcs     band 0 at 0.9 V 1.367 GHz, band 31 at 2.4 V 4.906 GHz, V_CE 0.96 V                                                       pass
cml_div4    cml_div4_tb  ss_bcs     divides by 4 at 9 of 9 inputs, 0.5-10 GHz, V_CE 1.13 V                                                                   pass
cml2cmos    cml2cmos_tb  ss_bcs     duty at 0.3/1.35/1.6/3.2 GHz 50 % / 52 % / 53 % / 47 %                                                                   pass
tspc_div    tspc_div_m   ss_bcs     M 4..8 counts 4.00/5.00/6.00/7.00/8.00, fdiv in hold 0 mV                                                                pass
cml_buf     cml_buf_tb   ss_bcs     swing at 3.2 GHz 358 mV a side, V_CE 1.32 V                                                                              pass
bias        bias_dc      ff_wcs     ib 16.70-16.74 uA, vlo/vmid/vhi 1.198/1.581/1.965 V                                                                      FAIL
pfd         pfd_late     ff_wcs     late a..e 10001, reset pulse 201/195 ps                                                                                  pass
cp          cp_tran      ff_wcs     1 ns UP/DN 45.1/45.0, 46.0/46.8, 46.2/44.5 fC, lock net -0.27/-2.58/+3.62 fC (out 1.65/0.9/2.4 V)                        pass
sampler     samp_leak    ff_wcs     vctrl + C1 lose -32.2 pA at 0.9 V, 0.0109 pA at 2.4 V                                                                    pass
nonoverlap  nov_modes    ff_wcs     gap 228-230 ps, overlap 13 mV                                                                                            pass
ring, v2i   vco_ends     ff_wcs     band 0 at 0.9 V 0.974 GHz, band 31 at 2.4 V 4.018 GHz, V_CE 0.96 V                                                       pass
cml_div4    cml_div4_tb  ff_wcs     divides by 4 at 6 of 9 inputs, 0.5-10 GHz, no result at 0.5, 1, 2 GHz, V_CE 1.11 V (ngspice reported errors)             FAIL
cml2cmos    cml2cmos_tb  ff_wcs     duty at 0.3/1.35/1.6/3.2 GHz 50 % / 51 % / 51 % / 53 %                                                                   pass
tspc_div    tspc_div_m   ff_wcs     M 4..8 counts 4.00/5.00/6.00/7.00/8.00, fdiv in hold 0 mV                                                                pass
cml_buf     cml_buf_tb   ff_wcs     swing at 3.2 GHz 418 mV a side, V_CE 1.14 V                                                                              pass
==========  ===========  =========  =======================================================================================================================  ======

9 of 40 cases fail.

Three of the failures are the simulator's rather than the blocks'. nov_modes at
ss_bcs, rerun by hand with ``.options rshunt=1e12`` added (as the CML decks
carry it), found its operating point and passed (gap 273-276 ps, every mode
state right). cml_div4_tb at fast_hot and at ff_wcs, rerun by hand at 0.5, 1
and 2 GHz with its largest step at 2 ps in place of 10 ps, divided by 4 at
all three inputs. The decks in benches/unit/ are unchanged, so the table
keeps their failures.

CPU time
--------

ngspice's CPU time, one deck at a time with one thread.

=========  ===============
crossing   ngspice CPU (s)
=========  ===============
slow_cold  508
fast_hot   431
ss_bcs     547
ff_wcs     558
all        2043
=========  ===============
