Real-number model
=================

The model is the synthesizer in real-number SystemVerilog around the logic
itself. ``model/euclase_model.sv`` instantiates ``euclase_logic`` from ``rtl/``
and one module for each analog block, each in its own file under ``model/``.
It reads its parameters from a text file, runs in Icarus
(``iverilog -g2012``) and prints a line for every detector compare, every
reference cycle and every event, which ``benches/modelrun.py`` reads.
``model/euclase_run.sv`` is the testbench that plays the cold start, standby and
phase-step runs.

Blocks and equations
--------------------

Reference (``ref_source``)
  Rising edge *k* at *kT* + *j*\ :sub:`k` and falling edge at (*k* + ½)\ *T* +
  *j'*\ :sub:`k`, each *j* drawn from a normal distribution of rms
  ``ref_jitter_s`` with ``seed``, so the jitter does not accumulate. The
  reference can be paused (``ref_pause``) and resumes on its own grid.

Detector (``pfd``)
  Tri-state: ``up`` rises on the reference as it arrives (``refin``), ``dn``
  on ``fdiv``, and both clear ``pfd_reset_s`` after the second of the two.
  The error of a compare is *e* = *t*\ :sub:`fdiv` − *t*\ :sub:`ref`
  (positive for late feedback). ``late`` is taken at each falling ``refin``
  edge and is 1 when ``up`` or ``dn`` was still high ``late_after_s`` after
  its own edge in that cycle. ``rst`` holds both outputs low. The logic and
  nonoverlap are clocked by ``ref``, which is ``refin`` delayed by
  ``ref_skew_s``.

Pump (``charge_pump``)
  *i* = *I*\ :sub:`cp`\ (trim) *s*\ (*τ*) (up − dn), where *τ* is the time
  since the lone switch turned on and *s* is 1 for the first 50 ps, then
  ``pump_shape_0`` to ``pump_shape_3`` from 50, 100, 250 and 500 ps. While
  both switches are on the current is *Q*\ :sub:`0`\ (*v*\ :sub:`ctrl`)/``pfd_reset_s``,
  so a compare of error *e* below 50 ps delivers *I*\ :sub:`cp` *e* +
  *Q*\ :sub:`0`, with *Q*\ :sub:`0` piecewise linear through
  ``q_offset_vlo``, ``q_offset_vmid`` and ``q_offset_vhi``.

Phase generator (``nonoverlap``)
  Mode and preset select pass straight through, because the logic changes
  them at the falling ``ref`` edge. A free-running toggle flips at each
  falling ``ref`` edge.

Sampler and filter (``loop_filter``)
  Four nodes, *x* = (*v*\ :sub:`ctrl`, *v*\ :sub:`C1`, *v*\ :sub:`A`,
  *v*\ :sub:`B`) on (*C*\ :sub:`2`, *C*\ :sub:`1`, *C*\ :sub:`s`,
  *C*\ :sub:`s`), obey *C* d\ *x*/d\ *t* = −\ *G x* + *u*. *R* joins
  *v*\ :sub:`ctrl` and *v*\ :sub:`C1`, a closed share switch joins a sampling
  capacitor to *v*\ :sub:`ctrl` through *R*\ :sub:`on`, and in preset both
  *v*\ :sub:`ctrl` and *v*\ :sub:`C1` are tied to the preset through
  ``r_preset``. The pump current enters *u* at the pumping capacitor.

  ============ ================ ========================= ==============
  mode         share A / B      pump into                 preset
  ============ ================ ========================= ==============
  preset       closed / closed  dummy                     both nodes
  transparent  closed / closed  A                         no
  ping-pong    toggle / !toggle the capacitor not sharing no
  standby      open / open      dummy                     no
  ============ ================ ========================= ==============

  With inputs held, each topology is solved exactly from the
  eigen-decomposition of *S* = *C*\ :sup:`-1/2` *G C*\ :sup:`-1/2` (Jacobi
  rotations, once per topology): in modal coordinates
  *z*' = e\ :sup:`-λΔt` *z* + *w* (1 − e\ :sup:`-λΔt`)/λ. A capacitor isolated
  for pumping integrates the pump current alone, so a ping-pong cycle is
  exactly the discrete form of ``model/loop.py``. In standby both filter nodes
  droop by *I*\ :sub:`leak` Δ\ *t* / (*C*\ :sub:`1` + *C*\ :sub:`2`) and each
  sampling capacitor follows *v*\ :sub:`ctrl`, as the pump's buffer holds it.

V-to-I converter and ring (``ring_vco``)
  Per band, *f*\ (*v*) is the quadratic through (vlo, ``f_vlo_b``), (vmid,
  ``f_vmid_b``) and (vhi, ``f_vhi_b``), continued in a straight line with the
  end slope outside vlo..vhi, with *v* clamped to 0.9-2.4 V, and multiplied by
  ``ring_scale``. The ring's frequency follows this target through the tuning
  path's two equal poles, each of time constant ``tune_tau_s``, because v2i
  and the tail mirrors do not move the frequency at once. ``tune_tau_s`` is
  measured at each corner by benches blocks, loop and standby from a small
  vctrl step on the transistor ring with v2i, the bias and its real loads.
  The target is held from one update to the next, and over each interval
  both poles and the phase are solved exactly. Each ring cycle is an edge at
  its time interpolated with the interval's mean frequency, given out a
  constant ``time_step_s`` later. With ``tune_tau_s`` zero the frequency is
  the target at once. The ring stops while ``sb`` is high and starts from
  phase zero ``wake_start_s`` after ``sb`` falls, with both poles at the
  target. While its tails settle, the target
  is multiplied by 1 + *e*\ (*t*) · 10\ :sup:`-6`, where *e* is the measured
  wake error ``wake_ppm_k`` at 10, 20, 50, 100, 200, 300, 500 and 1000 ns
  after ``sb`` falls, taken straight between those times, held at the first
  value before 10 ns and at the last after 1 µs. The error is updated every
  2 ns.

Dividers (``cml_div4``, ``tspc_div``)
  ``cml_div4`` counts ring cycles modulo 4 from ``start_phase`` at power-up and
  at every wake. ``tspc_div`` divides by *M* = 4 + ``msel`` (codes 5 to 7 give
  8), with ``fdiv`` high for two input edges and ``tspc_delay_s`` from clock
  to output. While ``div_hold`` is high it sits in its all-zero state, and the
  first input edge that sees the hold low gives an ``fdiv`` edge, as the
  transistor cell does.

Time steps
  The filter is updated at every event (pump edge, switch change) and every
  ``time_step_s`` between them. While *v*\ :sub:`ctrl` moves less than
  1 µV a step, the step stretches up to a quarter of the reference period.
  The ring keeps its own ``time_step_s`` step so its edges never come late.
  In standby nothing is stepped, so a long standby costs only the logic's
  reference cycles.

Assertions
----------

A failed assertion prints ``assertion failed: NAME TIME ...`` and counts
towards the ``assertions`` line at the end of a run. The driver raises an
error on any.

================== ==============================================================
name               rule
================== ==============================================================
lock_with_cal_fail ``lock`` and ``cal_fail`` are never high together
lock_with_error    while ``lock`` is high, \|*e*\| stays under ``lock_bound_s``
                   (two compares are allowed for the logic to drop lock)
pfd_release_edge   ``pfd_rst`` falls only while ``ref`` is low
standby_codes      band, trim and ``msel`` do not change while ``sb`` is high
standby_mode       the sampler is in standby one cycle after ``sb`` rises
standby_lock       ``lock`` is low in standby
standby_hold       at wake, *v*\ :sub:`ctrl` is within 2 mV of its value at entry
                   less the leakage droop
stale_cs           a sampling capacitor that joins the filter within two swaps of
                   a mode change is within 20 mV of *v*\ :sub:`ctrl`
================== ==============================================================

Parameters
----------

The file gives one ``name value`` pair a line, ``#`` starting a comment. A
missing, repeated, unknown or unreadable parameter stops the run
(``model error``). ``tests/cases/model_nominal.params`` holds the plan's
values, with bands spaced 3.7 % apart from 1.25 GHz (band 0 at vlo) to 4.3 GHz
(band 31 at vhi) and a gain of 13.3 %/V at vmid. Its ``tune_tau_s`` is the
schematic's figure at tt.
``modelrun.params_from_blocks`` builds a set from the measurements of the
bench that runs the model, at that bench's corner, and refuses a set in which
any measured parameter is missing. Benches blocks, loop and standby gather
them with ``pll.model_blocks`` and write the set they use to
``model_CORNER.params`` in their run folder, and their log lists every
measured scalar. The detector, divider, preset and offset runs are four short
decks run side by side (``benches/modelmeas.py``), about 1.5 CPU-minutes a
corner.

====================================== ==================== ==============================================
parameter                              nominal              source, at the bench's corner
====================================== ==================== ==============================================
``f_vlo_b``, ``f_vmid_b``, ``f_vhi_b`` plan (Hz)            transistor ring with its loads, at the presets
``icp_k``, k = 0 to 15                 24 µA × 1.097^k      pump, mean of UP and DN at vmid, each scaled
                                                            by the ladder's slope over the DC current at
                                                            the lock code (see below)
``pump_shape_k``, k = 0 to 3           1                    the ladder: its charge over 50-100, 100-250 and
                                                            250-500 ps, mean of late and early, then the
                                                            DC current, each over the slope
``vlo``, ``vmid``, ``vhi``             1.25, 1.65, 2.05 V   bias (presets)
``r``, ``c1``, ``c2``                  14 kΩ, 30 pF, 0.7 pF filter admittance at 1 kHz and 1 GHz
``cs``, ``ron``                        0.6 pF, 1 kΩ         the ladder's run: mean of CsA and CsB as each
                                                            takes a 50 mV step of vctrl, the larger
                                                            share time constant over its capacitor
``r_preset``                           1 kΩ                 bias and sampler in preset, both filter nodes
                                                            driven together at 10 kHz: 2/Re(*Y*), the
                                                            largest of vlo, vmid and vhi
``q_offset_vlo``, ``_vmid``, ``_vhi``  0 C                  pump with its bias, equal 250 ps UP and DN
                                                            pulses at code 7, out at each preset, all
                                                            three moved so that vmid's is the ladder's
                                                            aligned charge (brought to code 7)
``leak_a``                             100 pA               cp_sampler in standby, filter nodes forced,
                                                            worst magnitude over the presets
``pfd_reset_s``                        246 ps               detector run: UP and DN width at vddl/2 with
                                                            the inputs aligned, mean of the two
``late_after_s``                       1 ns                 detector run: the error at which the late
                                                            flag sets (lower of the two signs, 0.1 ns
                                                            ladder) plus ``pfd_reset_s``
``ref_skew_s``                         113 ps               detector run: refin to ref, rising, vddl/2
``tspc_delay_s``                       342 ps               tspc_div at M = 8 clocked at 800 MHz: clock
                                                            rise to fdiv rise, mean of three edges
``tune_tau_s``                         2.65 ns              transistor ring with v2i, bias and its real
                                                            loads: each of two equal poles from a small
                                                            vctrl step (2τ is the area above the
                                                            normalised step)
``wake_start_s``                       2 ns                 bench standby at 105 C: the ring's measured wake;
                                                            2 ns on frequency where no wake is run
``wake_ppm_k``, k = 0 to 7             0                    bench standby at 105 C: the ring's error at
                                                            10 ns to 1 us after sb falls
``ref_period_s``                       10 ns                run setting
``ref_jitter_s``, ``seed``             0, 1                 run setting
``ring_scale``                         1                    run setting (logic bench: 0.80, 1.23, 0.70)
``m``, ``start_phase``                 8, 0                 set by each run
``time_step_s``                        0.25 ns              run setting, at most T/20
``lock_bound_s``                       1.5 ns               run setting
====================================== ==================== ==============================================

The late flag in the model watches a pulse that lasts the error plus the reset
pulse, so ``late_after_s`` is the transistor detector's threshold error plus
its own reset pulse. The pump's offset charge is read at code 7 and taken for
every code.

Measured at the three corners (schematic) by hand with
``modelmeas.measure``, 88 to 98 CPU-seconds a corner with the presets run.
Bench blocks under ``signoff sim`` gave the same values at each corner with an
earlier ladder of 25 ps steps, whose thresholds lie within 25 ps of these.

============================== ==================== ==================== ====================
parameter                      tt                   ss                   ff
============================== ==================== ==================== ====================
``pfd_reset_s``                266 ps               371 ps               193 ps
late flag sets, late / early   0.900 / 0.900 ns     1.200 / 1.200 ns     0.700 / 0.700 ns
``late_after_s``               1.166 ns             1.571 ns             0.893 ns
``ref_skew_s``                 113 ps               151 ps               89 ps
``tspc_delay_s``               342 ps               475 ps               255 ps
``r_preset``                   1,496 Ω              2,045 Ω              1,091 Ω
``q_offset`` at vlo/vmid/vhi   -0.27/-0.34/-0.03 fC +0.12/+0.15/+0.63 fC -0.47/-0.54/-0.46 fC
============================== ==================== ==================== ====================

The tuning path's delay (2 ``tune_tau_s``) on the schematic is 5.36 to 5.66 ns
at tt, 6.21 to 6.58 ns at ss and 4.69 to 4.89 ns at ff over the bands of
N = 16 to 32 (bench blocks in the clean-clone run at d59ca17). At ss, band 30,
the normalised step reaches 9 % at 2 ns and 50 % at 5 ns, where two equal
poles of the same delay give 14 % and 48 %. Near the loop's crossover the
phase is set by the delay, which the poles keep.

The run settings are not properties of a block. ``ref_period_s`` is the
specified reference, and ``ref_jitter_s`` is zero because the reference is
taken as clean and ngspice's devices are silent in a transient.
``ring_scale`` is a what-if factor of the logic bench (an extracted ring runs
at 0.45 to 0.8 of its schematic) and is 1 wherever the bands are measured.
``time_step_s`` and ``lock_bound_s`` set the run's step and the lock
assertion's bound. ``wake_start_s`` and ``wake_ppm_k`` are the ring's start
and frequency error after a wake, measured by bench standby at 105 C; where no
wake is run they stay at 2 ns and zero. The divider's hold and release are the model's
``cml_div4`` and ``tspc_div`` behaviour, taken from the divider's own benches,
and have no parameter here.

Pump gain and sampler from the drawn cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pump's gain, the sampling capacitors and the share switch come from one
run on the cells as the bench is given them, so from the extracted cp_sampler
once it is drawn (``benches/ladder.py``, ``pll.drawn_pump``). The real detector
drives cp_sampler, fed by the bias, with vctrl held at the lock voltage through
a meter that copies the current out of vctrl and c1n onto an ideal 1 pF
capacitor. After five aligned cycles, fdiv comes late or early by 0, 5, 10, 25,
50, 100, 250 and 500 ps, one error a cycle. A cycle's charge is read from 3 ns
after its edge pair to 3 ns after the next, which holds its path's share
whether the swap comes 1.5 ns after ref falls (tt) or 4.3 ns (ss), less the
aligned charge of the same path. The pump's output node keeps a share *r* of what it holds at each
swap and hands it to the other path, so the charge of cycle *k* is
(*W*\ :sub:`k` − *r* *W*\ :sub:`k−1`)/(1 − *r*), with *r* read from the aligned
cycle after the last error. The slope of the least-squares line within ±50 ps
is the gain where the loop sits: the lock error stays within about 20 ps of
zero, and bandwidth and phase margin are small-signal figures. Every code's DC
current is scaled by that slope over the DC current at the code the logic
picks most often (bench blocks, standby) or at the loop's own code (bench
loop). The ladder's larger errors give the pump's shape. Two steps of vctrl
then give each path's capacitor, the cell's own capacitance on vctrl, the
output node (``cout`` of ``model/loop.py``) and the share's time constant.

Bench blocks (``signoff sim signoff/euclase.toml blocks --corner C``, extracted
cp_sampler, vctrl held at vmid, the code the logic picks most often; at tt
each cycle read from 1 ns before its edge pair, at ss from 3 ns after it):

============================== ================= =================
figure                         tt                ss
============================== ================= =================
code                           5                 6
slope within ±50 ps            55.15 µA          82.25 µA
schematic cp's DC current      37.7 µA (1.464 ×) 44.4 µA (1.854 ×)
chord at +500 / −500 ps        42.5 / 38.4 µA    54.1 / 51.7 µA
carry *r*                      29.2 %            18.4 %
CsA, CsB as shared             643.1, 645.4 fF   737.0, 736.4 fF
cell's own on vctrl            144.1 fF          136.9 fF
share switch                   681 Ω             1,055 Ω
pump shape from 50 to 500 ps   not yet taken     0.741, 0.616,
                                                 0.571, 0.539
aligned charge, the two paths  −5.34, +2.54 fC   −2.38, +1.73 fC
============================== ================= =================

The drawn pump gives more charge for a small error than its DC current times
the error, and close to its DC current for a 500 ps error. Its two paths take
unequal charge in an aligned cycle, whose mean (−1.4 fC at code 5 at tt,
−1.69 fC brought to code 7) is the offset that the model now takes. The ss
column's carry and slope hold a part of the next pulse's coupled charge (see
the design notes on the loop); bench loop at tt read the same way gave
50.05 µA against 55.65 µA from before the edge pair.

Runs and figures
----------------

``euclase_run`` takes ``+params=FILE`` and ``+scenario=NAME``. Every run
releases the reset at 30 ns, writes *M* four reference edges later (after the
logic's own reset synchroniser) and then enables the sequence.

========= ======================================================================
scenario  sequence
========= ======================================================================
coldstart enable with auto re-calibrate, run to ``+run_us``
relock    cold start, lock, ``+settle_us``, standby for ``+standby_us``, wake,
          run ``+after_us``
step      lock (on ``+band`` and ``+trim`` with skip_cal when given), wait
          ``+settle_us``, then move the feedback by ``+step_ps`` (positive is
          later) 3 ns after a reference edge and run ``+cycles``
========= ======================================================================

In a relock run the reference pauses from 1 µs after standby entry to 1 µs
before the wake write. Nothing but the filter's leakage acts in that time, and
the droop is taken over the whole standby. ``+full_standby`` keeps the
reference running. At M = 4, start phase 1, nominal parameters, both gave
the same relock time and first error at wake, for 22 CPU-seconds against
1.8.

The ring's wake comes from bench standby at the same corner and 105 C. The
bias, v2i and the ring's tails are run on transistors from their standby
operating point with the ring held still, and the tails' currents are turned
into frequency by the ring's sensitivities, measured on the oscillating ring
at the held band of M = 4 (``pll.standby_wake``). ``wake_start_s`` is the time
from which both tails carry at least half their settled current, and
``wake_ppm_k`` is the error at each table time. ``relock_us`` takes this wake
as an input (``wake_params`` checks it). The nominal file's values (the ring
on frequency 2 ns after ``sb`` falls) serve the cold start and the phase step,
where no wake is run.

The driver's functions, each with a ``workers`` count for cases side by side:

================================================ ===============================================
function                                         figure
================================================ ===============================================
``coldstart_us(params, folder)``                 worst over M = 4..8 of the time from the
                                                 reset's release to the logic's last lock rise
                                                 (``coldstart_us``), and to within 100 ppm
                                                 (``ppm_us``)
``relock_us(params, folder, leak_a, wake)``      worst over M = 4..8 and start phases 0..3 of
                                                 the time from the wake write to within 100 ppm,
                                                 the ring waking as ``wake`` gives
``phase_step(params, folder, step_s, cycles)``   the error at each of the next compares after
                                                 the step, less the mean of 20 before it
================================================ ===============================================

A frequency is the ring's mean over each reference cycle, against
*N* × 100 MHz. "Within 100 ppm" holds from the first such cycle after which
every cycle stays in band to the end of the run, which must leave at least
1 µs in band.

Figures with the nominal parameters (model, ``tests/cases/model_nominal.params``,
plan values and the schematic's ``tune_tau_s`` at tt), from ``python3 benches/modelrun.py
tests/cases/model_nominal.params --workers 4`` and, for the step,
``tests/test_modelrun.py``. CPU times were read with ``getrusage`` on a shared
machine.

============================================ ======== ====================
figure                                       value    CPU (one core)
============================================ ======== ====================
cold start to lock, worst (M = 4 and 5)      18.98 µs 18 s for 5 cases
cold start to 100 ppm, worst (M = 5)         18.95 µs
relock after 10 ms at 100 pA, worst          1.45 µs  35 s for 20 cases
200 ps step, worst difference from loop.py   0.41 %   0.6 s
============================================ ======== ====================

The CPU times were read with ``tune_tau_s`` zero. The two poles add about a
quarter (48 against 62 s for the cold starts, side by side on a loaded
machine).

The worst relock is at M = 4 with start phase 1, where the first compare after
the wake shows the feedback 3.00 ns late.

Not modelled
------------

* Noise of any block. The reference jitter is the only random input.
* Charge injection and clock feedthrough of the sampler's switches, the
  mismatch of the two paths (the 50 MHz spur), and the pump buffer's offset
  while it holds the sampling capacitors in standby.
* The pump's UP to DN current mismatch, its output compliance, and its own
  settling after a trim change. Only the net charge of equal pulses
  (*Q*\ :sub:`0`) is modelled.
* The pump's output node, which keeps 18 % (schematic) to 30 % (extraction)
  of each cycle's charge for the next path. ``model/loop.py`` takes it
  (``cout``); the real-number model's filter does not.
* The ring's start-up beyond a fixed delay, the dependence of its
  frequency on supply and temperature within a run, and the bias settling
  after reset (the logic's BIAS_WAIT is trusted).
* Leakage outside standby, and the preset followers' own dynamics (each
  preset is an ideal voltage behind ``r_preset``).
* The detector's dead zone, and the late flag's difference between the two
  signs (the lower threshold is taken).
