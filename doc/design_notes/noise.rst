Noise estimate
--------------

ngspice has no periodic noise analysis and its devices are silent in
transient, so the jitter row is an estimate built from simulated sensitivities
and device noise (bench noise, benches/noise.py and benches/noisemeas.py). Every
block is the schematic with its estimated wire loads. The sources are closed
through the loop's exact discrete equations in model/loop.py, with the gains
measured in the same bench, and integrated from 100 kHz to 50 MHz at 1.6 and
3.2 GHz. Phase noise is single-sided in rad²/Hz at the carrier (twice L(f)).

Ring
~~~~

The ring runs as the vco bench runs it (v2i, bias, cml_div4, cml_buf and the
second cml2cmos on op/on) at the band that the calibration's search picks for
the target and at the lock voltage. One transient carries 16 kicks of 1 fC
into ``xring.n1p`` at phases spread over the cycle, 4 more of 2.5 fC at
repeated phases, then a 3 uA step into ita and another into itb. The kicks are
placed in rising order of phase, four cycles apart plus the step in phase (one
cycle more where the phase wraps), so every reading window holds at least one
full cycle. Each kick is a gaussian of 8 ps (1/e half width). Its phase shift
is the change in the offset of the rising zero crossings of op - on between
the windows before and after it (2.5 cycles after the kick are left out). The
windows share one period, and an exponential term takes up what is left of the
start-up drift. The impulse sensitivity s(x) = Δφ/Δq is fitted with five
harmonics. Gamma is s times qmax, where qmax is the node's capacitance (from
the voltage jump each kick makes against the cycle before) times its
amplitude. The tuning sensitivities (Hz/A into ita and itb) come from the
periods that each step settles to, read over six cycles from 2.5 ns after the
step. The band is the one that the calibration's binary search picks at vmid,
the trim code the one its rule picks from the slope between vlo and vhi, and
Kvco/N is read between the lock voltage less and plus 0.1 V. Each frequency
point has its own operating point and kicked start. It lasts 1.2 ns of start-
up and 8 periods at its slowest expected frequency, with a time step of 1/50
of a cycle at 1.3 times the band's guess (decks.band_guess) and at most 7 ps.
The settled period is fitted from the third rising crossing on. Band 16, where
the search starts, is sized from 0.62 of its guess. Every later band of the
search is sized from 0.8 of its guess times band 16's measured ratio to its
own guess, and the points of the chosen band from 0.8 of its frequency at
vmid. The chosen band's point at vmid is used again as the middle of the three
points that set the lock voltage.

The noise sources are read from .noise at the ring's switching point. The free
ring's operating point is the balanced one. Each tank node, ita and itb is tied
for AC to a 0 V source through 1 F, which leaves that point alone, and a
current-controlled source reads the current. Each sense therefore carries the
node's short-circuit noise current. The ring's phase noise is the sum of three
parts.

* Tank nodes, by Hajimiri's formula with stationary sources, summed over the
  six nodes with the kicked node's sensitivity (the kicked node is one of the
  lighter ones, so op and on, which carry the loads, are taken at a
  sensitivity that is somewhat high):
  [a0² S(f) + Σ c_n²/4 (S(n f0 - f) + S(n f0 + f))] / (2π f)².
  The tails are taken out of the baseband term, since they have their own
  path below.
* Tuning currents: (Fa² Sa + Fb² Sb + Fa Fb (S(a+b) - Sa - Sb)) / f², where
  S(a+b) is read from the sum of the two senses, so that the correlation of
  ita and itb (common bias) is kept.
* Tails: each stage's two tails, their drain noise (four times what reaches one
  side) referred to ita or itb by the mirror's measured gm ratio, each stage
  moving a third of the ring.

Every run checks three devices against a hand figure at 100 MHz and fails
outside a factor of 4: the tail's channel noise against 4kT(2/3)gm, the main
pair's collector noise against 2qIc, and the load rppd against 4kT/R (the tail
and the collector reach one sense split between the pair's two sides, so a
quarter of each is expected). At tt the ratios are 1.06, 0.52 and 1.00. The
collector's 0.52 was not explained further. Every density is refused if
ngspice gives a negative or non-numeric value. A separate look at every
device's share at ``xring.n1p`` (100 MHz and 3.2 GHz, tt, band 8) found none
negative, the fully-on sg13_hv bank switches included. The bank switches add
noise through the bank capacitors near f0 and its harmonics, which the
harmonic terms carry. Note that ngspice's integrated per-device totals for
the OSDI devices (PSP, r3_cmc) come out in wrong units, so only densities are
used.

The capacitance behind qmax is read from the node's jump 1.5 kick widths
after the kick's centre, divided by the share of the charge in by then. The
load discharges the node within the kick, so it still reads some 10 % high
(740 fF at band 8, tt, against 672 fF from 20 ps PWL kicks), and Gamma with it.
The phase noise does not depend on qmax.

Pump, filter, sampler, divider
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

* Pump: .noise of cp with UP and DN held on and out held at the lock voltage,
  at the trim code picked for the target, scaled by the share of the cycle
  that the pump's switches are on in lock. That share comes from a pfd and cp
  transient with aligned inputs, timed at the switch gates, so that the level
  shifters' stretch is included (455 ps at tt, 713 ps at ss, 307 ps at ff).
  The white floor at code 7 (4.0 pA/√Hz at 1 GHz, 5.5 pA/√Hz at 100 MHz, tt)
  is near a hand figure of 4.1 pA/√Hz for two mirrored sources of 38 uA at an
  assumed 0.2 V of overdrive. That check was made once by hand and is not part
  of the bench.
* Filter: .noise of lpf with both ends held, the current times R giving the
  resistor's voltage noise. The run checks it against 4kTR (0.985 at tt).
  It reaches vctrl through C2 with both sampling capacitors (continuous form).
* Sampler: one kT·Cs of charge a cycle, the noise left on a sampling capacitor
  when its share switch opens (hand figure).
* Divider and detector: not simulated. They are taken as 0.5 ps rms an edge,
  white, and the bench says so. The reference is taken as clean.

Results
~~~~~~~

Bench noise by hand (``python3 benches/noise.py --corner C --serial``),
schematic, estimate, with the final cells (v2i with 1.35 pF gate filters).
Jitter from 100 kHz to 50 MHz:

====== ======== ======== =============== ============= ==================
corner 1.6 GHz  3.2 GHz  bands, trim     Gamma_rms     tuning Fb (MHz/uA)
====== ======== ======== =============== ============= ==================
tt     10.57 ps 10.89 ps 8 and 25; 5, 5  0.47 and 0.54 -21.7 and -42.7
ss     12.19 ps 8.33 ps  12 and 29; 5, 9 0.48 and 0.46 -24.2 and -34.2
ff     9.12 ps  10.10 ps 1 and 21; 5, 4  0.51 and 0.59 -20.1 and -43.6
====== ======== ======== =============== ============= ==================

Gamma_dc is at most 0.008 everywhere, and the large kicks lie within 2.1 % to
6.8 % (rms of the four) of the small ones at the same phase. Before the
changes to v2i the same bench gave 12.00 and 12.42 ps at tt, 14.73 and 10.35
ps at ss and 9.73 and 11.16 ps at ff, with the same bands and trim codes. With
6 pF gate filters, which slowed the wake from standby too much, it gave 10.01
and 10.15 ps at tt, 11.49 and 7.76 ps at ss and 8.91 and 9.74 ps at ff.

At tt, each source's part and its share of the variance:

================================ ================== ==================
source                           1.6 GHz            3.2 GHz
================================ ================== ==================
ring tuning (v2i, ita, itb)      8.23 ps (60.6 %)   8.75 ps (64.6 %)
ring tank nodes                  6.48 ps (37.6 %)   6.33 ps (33.7 %)
ring tails                       1.02 ps (0.9 %)    1.06 ps (0.9 %)
pump                             0.79 ps (0.6 %)    0.77 ps (0.5 %)
filter resistor                  0.44 ps (0.2 %)    0.43 ps (0.2 %)
sampler kT/C                     0.32 ps (0.1 %)    0.31 ps (0.1 %)
divider and detector (assumed)   0.12 ps (0.0 %)    0.12 ps (0.0 %)
total                            10.57 ps           10.89 ps
================================ ================== ==================

.. figure:: img/phase_noise_tt.png

   Locked phase noise by source at tt, an estimate. The image is generated by
   benches/plot_noise.py from the tt run above (phase_noise_16.csv and
   phase_noise_32.csv in the bench's folder).

The estimate misses the specification's 8 ps at every corner. The ring's
tuning path still carries 55 % to 65 % of the variance, and the tank nodes
most of the rest (4.9 to 7.7 ps alone). The free ring's L(1 MHz) at tt is
-84.0 dBc/Hz at 1.6 GHz and -77.9 dBc/Hz at 3.2 GHz. Most of the integral lies
between 0.5 and 5 MHz, around the loop's bandwidth (about 2.1 MHz), where the
loop removes little.

A .noise run of the ring with v2i at band 8, tt, with ita and itb weighted by
their measured sensitivities into one frequency-noise output, shows where the
tuning noise now comes from. With 6 pF gate filters, the ring's own tail
diodes xmdb and xmda carried about 64 % of its power at 1 MHz and v2i's
mirrors most of the rest. At 100 kHz the diodes carried about the same share,
almost all of it flicker. The diodes' noise enters as a current at ita and
itb, so it cannot be filtered in v2i without a pole in the tuning path, which
must stay far above the loop's bandwidth. Even with a silent v2i, the estimate
at tt would be near 9 ps. A ring that meets the row needs larger and longer
tail diodes and tails (flicker falls with gate area, and a lower gm lowers the
white part) and more swing or charge on the tank nodes. With the 1.35 pF
filters more of the bias block's noise passes below 2 MHz, which costs 0.2 to 0.7 ps.

Run time
~~~~~~~~

One corner at tt costs 448 to 506 CPU-seconds of ngspice with the final code
in two runs (ss 579 and 607 s, ff 493 and 579 s, on a loaded machine), against
about 660 s before the runs were shortened. The two kick transients (about
10,000 time steps each) and the 17 frequency points (about 17,000 time steps
in all, each point with its own operating point) take some 80 % of it. The
rest goes to the presets, the pump codes and the .noise runs. The method was
not changed. With the old cells, the shortened bench (before the 7 ps limit of
the note below was put back) gave 11.98 and 12.40 ps at tt against 12.00 and
12.42 ps, with the same bands and trim codes, Kvco/N within 0.4 % and every
frequency point within 600 ppm. The aim of 4 CPU-minutes a corner is not met.
The kicks need 80 steps a cycle (at most 7 ps) to resolve their 8 ps width,
and 20 kicks with their windows take about 100 cycles, so the kick runs alone
are near 3 minutes. Starting each operating point from a nodeset was not
tried.

Failures on the way
~~~~~~~~~~~~~~~~~~~

Held nodes stopped the operating point (ringnoise, tt, band 8)
  The tank nodes were first held by DC sources through noiseless 1 Ohm sense
  resistors, at the voltages of a first operating point. The second operating
  point went to NaN in the bias and the loads, with and without gmin stepping,
  and one try ran 10 minutes in the transient fallback. Fix: each node is tied
  to its sense source through 1 F, which is open at DC.

No device noise in the output (ringnoise, tt)
  ngspice keeps each device's share (onoise_DEVICE) only when the noise
  command has a points-per-summary argument. Fix: the sweep is
  ``dec 10 1e4 1e11 1``.

Pump on-time read at the start-up (pumpon, tt)
  ``fall=3`` of the switch gate counted an edge of the detector's half-on DC
  start and found no third pulse. Fix: both edges are read after td = 5 ns.

Start-up drift read as a phase shift (kick16, kick32, tt)
  With one common period for all windows, Gamma_dc came out 0.14 and the
  2.5 fC kicks differed from the 1 fC ones by 26 % to 34 % of the rms. The
  period was still falling by tens of fs a cycle at the first kick (about
  490 fs a cycle above its end at 2 ns, 106 fs at 8.6 ns, 17 fs at 15 ns, a
  time constant of 3 to 4.5 ns from the bias and tail currents). Fix: an
  exponential term in the window fit. Gamma_dc fell to 0.01 to 0.02 (and
  below 0.003 once the kicks were smooth, next note). The bench compares the
  large kicks with the small ones at the same phase and fails above 20 % of
  the rms (interpolating the small ones alone gives 2 % on a smooth test
  signal).

Tuning steps read before they settled (kick16, kick32, tt)
  A step into itb settles with about 2 ns (the diode's gm against the gates of
  three tails), so the mean period 4 ns after it read Fb 10 % (1.6 GHz) and
  18 % (3.2 GHz) low. Fix: the periods after each step are fitted with an
  exponential and the settled period is used.

Sharp kicks stopped the transient (kick16, ss, band 12)
  With PWL kicks (5 ps ramps), cml_div4's VBIC devices stopped the run with
  'timestep too small' at 66.7 ns, exactly on a kick's first breakpoint.
  Fix: the kicks are a sum of gaussians and the tuning steps a tanh, both in
  a B source, so they make no breakpoints. The jitter at tt moved by less
  than 1 % (12.50 to 12.42 ps at 3.2 GHz).

Frequency points short or refused (kvco16 at tt, ends16 at ss)
  The bench first took its frequencies from the vco bench's oscillator runs,
  which read three periods after three of start-up and size a rising control
  voltage's run from the time its predecessor took. At tt the second Kvco
  point (1.734 V) started slower and its seventh crossing fell outside the
  run, and at ss the vhi point of band 12 was refused with its periods spread
  by 1.1 %. Fix: the bench runs its own frequency points (each its own
  operating point and kicked start) and reads the settled period with the
  same exponential fit as the tuning steps.

Time step too small at band 1 (ends16, ff)
  With the frequency points' time step set by 1/50 of a cycle at 1.3 times
  the band's guess alone (12.9 ps at band 1), cml_div4's VBIC devices stopped
  the run at 0.25 ns, within the start-up kick. Fix: the step is held to at
  most 7 ps again, as it was before the runs were shortened.

Not done
~~~~~~~~

The divider and detector are assumed, not simulated. The tank nodes' noise is
stationary at the balanced point (the cyclostationary switching of the pairs
is not modelled), and every node takes the kicked node's sensitivity. The
crossings of corners were not run.
