# euclase-fabric

A 1.6 to 3.2 GHz integer-N clock synthesizer on IHP SG13G2 for the fabric of a
network-on-chip switch die. It takes a 100 MHz reference and gives a
differential CML clock and a CMOS copy at N × 100 MHz, N = 4M with M = 4..8
(16 to 32, 400 MHz steps). Its loop filter is the ping-pong sampled filter: the
pump dumps onto one of two sampling capacitors while the filter is isolated,
and that capacitor shares its charge with the filter in the next reference cycle
while the other takes the pump, so the control voltage never sees the pump's
ripple (Liang, Chen and Liu, "Spur-Suppression Techniques for Frequency
Synthesizers", IEEE Transactions on Circuits and Systems II, August 2007,
section II.B). The oscillator is a three-stage HBT CML ring tuned by current at
constant swing, with a five-bit capacitor bank; self-calibration (band search,
pump trim), lock detection and a standby that keeps its codes come with the
logic.

```
ref ─► pfd ─up/dn─► cp ══► sampler [CsA | CsB] ══share══► lpf (R+C1 ∥ C2) ─vctrl─► v2i ─ita/itb─► ring ─┬─► cml_buf ─► clkp/clkn
 │      │ late       ▲ trim[3:0]   ▲ phases                      ▲ presets (vctrl and C1)              │    └─► cml2cmos ─► clkcmos
 │      ▲            │             │                             │                                     ▼
 │      └──── fdiv ◄── tspc_div ÷M ◄── cml2cmos ◄── cml_div4 ◄────┼──────────────────────────────── band[4:0]
 ├──────────► nonoverlap (ping-pong phases; modes)               │
 └──────────► logic (clocks ref and fdiv): sequencer, band search, trim, lock, registers, standby
bias (beta multiplier): 20 uA to cp, v2i, cml blocks; buffered presets vlo / vmid / vhi
```

## Results

The figures below come from one clean-clone run of `.ci/run` (`make test`)
at commit ddd6dc5, alone on an 8-core machine with `../shared` beside it and
an empty HOME, unless a row says otherwise. In that run the unit tests passed
(446), the planted faults were caught, `signoff run signoff/cp_sampler.toml`
ended **SIGNOFF PASS**, and `signoff run signoff/euclase.toml` ended
**SIGNOFF FAIL**: at ss, benches blocks, loop and standby stopped in the
pump's ladder (its early reading took a share still under way, see
doc/design_notes/loop.rst). The ladder was mended in the next commit, and the
ss column of those three benches comes from `signoff sim
signoff/euclase.toml blocks loop standby --corner ss` on the mended tree
(fb218c9). The loop's equations and the real-number model now take the tuning
path's delay. The rows of bench blocks at tt and ff and of bench loop's
model_agreement at ss and ff come from a second clean-clone run, at d59ca17,
alone on the machine, in which `signoff run signoff/euclase.toml` ended
**SIGNOFF FAIL** because blocks at ss, loop at tt and noise at ss ran past
their time-outs (see the cost below). The ss figures of the bandwidth and
phase margin come from `signoff sim signoff/euclase.toml blocks --corner ss`
at 9d4c33a, alone on the machine, with the delay measured at N = 16 and 32.
"Schematic" means transistors of the kit with estimated wire
loads; "extracted" means the drawn cp_sampler's Magic extraction
(capacitance) in place of the pump, sampler and phase generator, with every
other block a schematic; "model" means the loop's equations or the
real-number model with block figures measured in the same bench at that
corner. Random jitter is an estimate from sensitivities and device noise.

| row | limit | tt | ss | ff | bench; source |
|---|---|---|---|---|---|
| band_low, band 0 at 0.9 V | ≤ 1.6 GHz | 1.139 | 0.991 | 1.387 | vco; schematic |
| band_high, band 31 at 2.4 V | ≥ 3.2 GHz | 4.318 | 3.530 | 5.364 | vco; schematic |
| band_overlap, least of 31 pairs | ≥ 3 % | 13.95 | 12.56 | 13.62 | vco; schematic |
| clkcmos_duty, distance from 50 % at 3.2 GHz | ≤ 5 % | 1.15 | 1.66 | 0.52 | vco; schematic |
| clkcmos_edge, 20-80 % | ≤ 60 ps | 31.2 | 42.8 | 23.7 | vco; schematic |
| pump's slope within 50 ps over the schematic cp's DC current | | 1.413 | 1.811 | 1.035 | blocks, ladder on the extraction |
| bandwidth_min, every band and N | ≥ 1 MHz | 2.626 | 3.667 | 1.726 | blocks; model (loop equations), pump's gain, Cs and Ron from the extraction, the tuning path's delay from step runs (schematic) |
| bandwidth_max | ≤ 4 MHz | 3.667 | 5.114 | 2.237 | blocks; model; missed at ss (pending) |
| phase_margin, sampling and tuning delays included | ≥ 45 deg | 51.46 | 40.21 | 53.44 | blocks; model; missed at ss after four recorded attempts (pending) |
| tuning path's delay, vctrl to frequency, bands of N = 16 to 32 | | 5.36-5.66 ns | 6.21-6.58 ns | 4.69-4.89 ns | blocks, step runs; schematic |
| cold_start, lock, worst of M = 4..8 | ≤ 40 us | 19.02 | 19.01 | 19.02 | blocks; real-number model around the RTL (ss without the tuning path's poles) |
| lock and lock_typical, last 30 cycles | ≤ 100 ps | 8.31 | 23.04 | 33.91 | loop, settling run under the logic; extracted |
| handover_step (the project's) | ≤ 20 mV | 3.70 | 3.53 | 3.40 | loop; extracted |
| model_agreement, 500 ps step | ≤ 20 % | 11.34 | 7.26 | 14.25 | loop; model against extracted (tt without the tuning path's poles) |
| lock_count, lock_sign | 0, 1 | 0, 1 | 0, 1 | 0, 1 | loop, ten cycles on transistors started 500 ps late; extracted |
| power at 3.2 GHz | ≤ 65 mW (tt) | 46.60 | 48.38 | 47.30 | loop, the same ten cycles; extracted |
| spur_ref, ten whole periods of a run started in lock | ≤ -35 dBc | -76.25 | -87.31 | -65.11 | loop; extracted; not settled within 1 dB: the step check fails (spur_step, pending), and halving the step moved the reading by up to 8 dB |
| the method's floor, the free ring read the same way | | -82.16 | -91.68 | -84.62 | loop; schematic ring |
| 100 MHz spur of the ten cycles started 500 ps late | | -48.70 | -48.35 | -44.89 | loop; extracted |
| 100 MHz spur of the settling run | | -72.40 | -75.19 | -69.10 | loop; phase-domain ring |
| spur_half, worst of five mismatch samples | ≤ -35 dBc | -58.93 | -63.54 | -58.08 | sampler; extracted |
| 50 MHz spur without mismatch (spur_50m_nominal_dbc) | | -66.15 | -63.35 | -69.81 | sampler; extracted |
| jitter, 100 kHz-50 MHz | ≤ 8 ps | 10.67 | 10.87 | 10.17 | noise; estimate, schematic; missed after three recorded attempts |
| standby_leak (the project's), 105 C | ≤ 100 pA | 4.78 | 4.11 | 6.31 | standby; extracted |
| wake_error (the project's), ring at the release, 105 C | ≤ 1,000 ppm | 2.21 | 2.77 | 1.68 | standby; schematic, tails' currents times the ring's sensitivities |
| wake_step (the project's), filtered nodes, 105 C | ≤ 0.023 mV | 0.0070 | 0.0077 | 0.0061 | standby; schematic |
| standby_relock, 105 C | ≤ 3 us | 1.125 | 1.175 | 1.085 | standby; model; printed as relock_unaligned_us, since the divider is not realigned (pending) |
| pump_offset (the project's) | ≤ 20 ps | 7.68 | 13.03 | 11.74 | pump; schematic (the drawn pump misses it, see pending, pump_drawn) |
| pump_linearity (the project's) | ≤ 10 % | 1.52 | 1.90 | 2.38 | pumpdet; schematic |
| pump_dead_zone (the project's) | 0 points | 0 | 0 | 0 | pumpdet; schematic |
| pump_detector_offset (the project's) | ±20 ps | -1.72 | 15.63 | -10.50 | pumpdet; schematic |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | logic: Icarus runs around the model; reset test |
| flow_route, flow_setup, flow_hold | | pending | | | the OpenROAD flow is not built yet |

The standby rows are at 105 C at all three corners. signoff/pending lists
each open item with its reason: among them bandwidth_max, which the drawn
pump's gain puts over 4 MHz at ss because the trim still aims at the
schematic pump's DC current; the drawn pump's own rows (pump_drawn); the
step check of spur_ref (spur_step); standby_relock while the divider is not
realigned; the crossings' misses (doc/runs/crossings.rst) and the run's cost.

Faults planted in copies and caught in that run: cp_twin_nand_weak (one of
the pump's switch drivers weakened; row pump_offset), logic_sync_rising_edge
(the count's synchroniser moved to the rising reference edge; row logic_bench),
layout_cap_via_missing (a via left out of the sampling capacitors' top-plate
stacks in the layout script; caught by LVS in signoff/cp_sampler.toml) and
lpf_zero_resistor_short (the filter's zero resistor drawn a tenth of its
length; caught by benches/loopcheck.py, the loop's phase margin at tt from
the pump, filter, sampler and three bands).

Cost: in the clean-clone run at d59ca17, alone on the machine (load average
0.19 before it), `signoff run signoff/euclase.toml` took 6,724 s for its
benches, which used 613 CPU-minutes; blocks at ss (60 minutes), loop at tt
(100 minutes) and noise at ss (45 minutes) were stopped at their time-outs.
That run measured the tuning path's delay at the bands of all five N in
bench blocks (ten step runs a corner) beside the pump's 25-minute ladder,
and every run waited for one of the 8 cores. By bench (CPU-minutes): loop 99
at ss and 108 at ff, blocks 62 at tt and 67 at ff, standby 38 to 42 a corner,
vco 19 to 25 a corner, noise 12 to 14, sampler 3 to 4 a sample. The bench
now measures the delay at N = 16 and 32 only, with 75 minutes for blocks and
60 for noise; the whole run has not been repeated with that. The run before
the tuning path's delay (ddd6dc5) took 48 minutes and about 330 CPU-minutes.
Both are over the 200 CPU-minutes and 30 minutes aimed at (signoff/pending,
run_cost; doc/attempts/run_cost_1.rst to run_cost_3.rst).

![tuning curves at tt](doc/img/tuning_tt.png) ![lock transient at tt](doc/img/lock_tt.png)

The lock transient is drawn by benches/plot_lock.py from the settling run at
tt of the clean-clone run at ddd6dc5 (extracted cp_sampler). The
tuning curves are drawn by benches/plot_tuning.py from bench vco at tt in the
clean-clone run at 6abd708, and doc/img/phase_noise_tt.png by
benches/plot_noise.py from that run's bench noise at tt (an estimate, schematic). Block figures from each cell's own benches are in
doc/datasheet.rst.

## Running it

It needs, on the machine: `signoff` (the project's sign-off command: the
checks are its, and only a last line `SIGNOFF PASS` from it is signed off; a
run that ends `SIGNOFF OPEN` has items still on signoff/pending), ngspice 45
with the IHP SG13G2 kit under `$PDK_ROOT`, xschem, Magic, KLayout's Python module, GNU make and Python 3 (the
Python packages in requirements.txt, which `.ci/run` installs).

    make lock    # the main job: the loop at the typical corner, its figures, build/plots/lock_tt.png and the rows it leaves unmet
    make test    # unit tests, then signoff run on each configuration in signoff/, then signoff/pending

`make lock` ends 0 when the loop locks. It lists every row of bench loop
with the status that `signoff sim` printed for it, so a row still on
signoff/pending shows there as not met.

`.ci/run` installs the Python packages and runs `make test`. Other targets:
`make netlist` (every xschem leaf into build/netlist/), `make layout` (cp_sampler drawn in
Magic into build/layout/, and its LVS schematic), `make unit DECK=benches/unit/X.sp CORNER=tt`
(one unit bench), `make crossings` and `make drift` (the blocks at the
crossings of the specification's ranges, and the band kept from one
temperature extreme to the other; records in doc/runs/), `make loop-full` (the
all-transistor loop at tt, too long for CI; its result goes to doc/runs/), `make
wake` (the ring's whole wake from standby on transistors at 105 C, tt, ss and
ff, set against bench standby's estimate; record in doc/runs/wake.rst), `make
cellcheck` (the drawn cp_sampler against its schematic at tt, ss and ff, or
`CELLCHECK_CORNERS=ss`: the pump's net charge against phase error from 500 ps
early to 500 ps late and when the sampler's swap is done), and
`python3 benches/loopcheck.py --corner tt` (the loop's gains at tt from the
pump, filter, sampler and three bands, about 2 CPU-minutes).

## Where things are

| path | what |
|---|---|
| cells/ | leaf cells, xschem schematics with estimated wire loads (cw_*) |
| layout/ | cp_sampler.tcl (the Magic script that draws cp_sampler from its own placement and track tables), extblock.py (EXTBlock over its rppd), plot.py (doc/img/cp_sampler_layout.png) |
| spice/ | hand-written levels: cp_sampler (pump, sampler, phase generator), pll_core (the synthesizer below its logic) |
| benches/ | the sign-off benches (vco.py, pll.py for blocks and loop), their decks and measurements, unit benches in benches/unit/, the behavioural reference loop |
| rtl/ | the logic in synthesisable SystemVerilog (top euclase_logic): sequencer, band search, pump trim, lock and loss of lock, registers, standby; manual in doc/logic.rst |
| model/ | the real-number SystemVerilog model around the logic (euclase_model.sv, one block a file, and its testbench euclase_run.sv; doc/model.rst) and loop.py, the loop's equations in their exact discrete ping-pong form with the noise budget |
| benches/logic/, benches/logic.py | the logic's Icarus reset test and its self-checking bench around the model (bench logic) |
| benches/cosim/ | the d_cosim wrapper of the logic that drives the settling run, and its demo deck |
| signoff/ | euclase.toml (the configuration), cp_sampler.toml (the drawn cell: DRC, LVS and its standby leakage), the locked limits files (unchanged), pending |
| doc/ | blocks.rst (ports and levels), datasheet.rst, design_notes.rst, design_review.rst, runs/, attempts/ |
| tests/ | unit tests of the measurements, the tuning rules, the loop's equations, the model's driver and the logic bench's parsing; tests/cases/ holds the model's nominal parameters and a saved output of bench loop for the lock job's tests, tests/rtl/ the testbench that runs the logic's trim rule in Icarus, tests/faults/ the planted faults |
