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

The figures below are from one clean-clone run of `.ci/run` (`make test`) at
commit 3d6157d, with `../shared` beside it and an empty HOME: the unit tests
passed (406), the planted faults were caught, `signoff run
signoff/cp_sampler.toml` ended **SIGNOFF PASS** and `signoff run
signoff/euclase.toml` ended **SIGNOFF OPEN**: every failing item is on
signoff/pending. "Schematic" means transistors of the kit with estimated wire
loads, nothing drawn or extracted; "extracted" means the drawn cp_sampler's
Magic extraction (capacitance) in place of the pump, sampler and phase
generator, with every other block a schematic; "model" means the loop's equations or the
real-number model with block figures measured in the same bench at that
corner. Random jitter is an estimate from sensitivities and device noise.

| row | limit | tt | ss | ff | bench; source |
|---|---|---|---|---|---|
| band_low, band 0 at 0.9 V | ≤ 1.6 GHz | 1.139 | 0.991 | 1.387 | vco; schematic |
| band_high, band 31 at 2.4 V | ≥ 3.2 GHz | 4.318 | 3.530 | 5.364 | vco; schematic |
| band_overlap, least of 31 pairs | ≥ 3 % | 13.95 | 12.56 | 13.62 | vco; schematic |
| clkcmos_duty, distance from 50 % at 3.2 GHz | ≤ 5 % | 1.15 | 1.66 | 0.52 | vco, one 40 ns point; schematic |
| clkcmos_edge, 20-80 % | ≤ 60 ps | 31.2 | 42.8 | 23.7 | vco; schematic |
| bandwidth_min, every band and N | ≥ 1 MHz | 1.742 | 1.949 | 1.597 | blocks; model (loop equations), Cs and Ron measured |
| bandwidth_max | ≤ 4 MHz | 2.419 | 2.972 | 2.030 | blocks; model |
| phase_margin, sampling delay included | ≥ 45 deg | 59.4 | 58.1 | 56.4 | blocks; model |
| cold_start, lock, worst of M = 4..8 | ≤ 40 us | 19.02 | 19.01 | 19.02 | blocks; real-number model around the RTL |
| cold_start_ppm (the project's), to 100 ppm | ≤ 40 us | 19.02 | 19.43 | 18.98 | blocks; model |
| late_either_sign (the project's), 0.5/0.7/1.3/4 ns | 0 cases | 0 | 0 | 0 | blocks; schematic |
| lock and lock_typical, last 30 cycles | ≤ 100 ps | 14.21 | 29.92 | 29.38 | loop, settling run under the logic; extracted |
| handover_step (the project's) | ≤ 20 mV | 4.65 | 2.68 | 3.83 | loop; extracted |
| model_agreement, 500 ps step | ≤ 20 % | 15.35 | 24.21 | 13.66 | loop; model against extracted; missed at ss, pending |
| lock_count, lock_sign | 0, 1 | 0, 1 | 0, 1 | 0, 1 | loop, ten cycles on transistors; extracted |
| power at 3.2 GHz | ≤ 65 mW (tt) | 46.18 | 48.01 | 46.81 | loop, ten cycles; extracted |
| spur_ref, ten cycles on transistors | ≤ -35 dBc | -48.57 | -45.16 | -44.48 | loop, ten cycles at the calibrated pump code; extracted |
| 100 MHz spur of the settling run (spur_100m_settling_dbc) | | -68.49 | -64.59 | -70.63 | loop; extracted |
| spur_half, worst of five mismatch samples | ≤ -35 dBc | -49.04 | -49.43 | -46.44 | sampler; extracted |
| jitter, 100 kHz-50 MHz | ≤ 8 ps | 10.67 | 10.87 | 10.17 | noise; estimate, schematic; missed after three recorded attempts |
| standby_leak (the project's), 105 C | ≤ 100 pA | 4.79 | 4.11 | 6.32 | standby; extracted |
| standby_leak of the drawn cp_sampler alone, 105 C | ≤ 100 pA | 5.15 | 4.39 | 7.07 | leak (signoff/cp_sampler.toml); extracted |
| wake_error (the project's), ring at the release, 105 C | ≤ 1,000 ppm | 2.21 | 2.77 | 1.68 | standby; schematic, tails' currents times the ring's sensitivities |
| wake_step (the project's), filtered nodes, 105 C | ≤ 0.023 mV | 0.0070 | 0.0077 | 0.0061 | standby; schematic |
| standby_relock, 105 C | ≤ 3 us | 1.455 | 1.515 | 1.335 | standby; model with the measured wake and the extracted cell's leakage |
| pump_offset (the project's) | ≤ 20 ps | 7.68 | 13.03 | 11.74 | pump; schematic |
| pump_linearity (the project's) | ≤ 10 % | 1.52 | 1.90 | 2.38 | pumpdet; schematic |
| pump_dead_zone (the project's) | 0 points | 0 | 0 | 0 | pumpdet; schematic |
| pump_detector_offset (the project's) | ±20 ps | -1.72 | 15.63 | -10.50 | pumpdet; schematic |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | logic: Icarus runs around the model; reset test |
| flow_route, flow_setup, flow_hold | | pending | | | the OpenROAD flow is not built yet |


Since that run, bench blocks and bench loop take the pump's gain, Cs and Ron
from a ladder of net charge against phase error on the extracted cp_sampler
(doc/model.rst). With it, `signoff sim signoff/euclase.toml blocks --corner C`
at cdd6a67 (tt at 1b8fb88, whose ladder reads tt the same way) and `signoff
sim signoff/euclase.toml loop --corner C` (tt and ss; ff not run) gave:

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| drawn pump's slope within ±50 ps over the schematic cp's DC current | | 1.464 | 1.854 | 1.092 | blocks, ladder at the most common code |
| bandwidth_min | ≥ 1 MHz | 2.582 | 3.534 | 1.749 | blocks; model (loop equations) |
| bandwidth_max | ≤ 4 MHz | 3.558 | 4.970 | 2.243 | blocks; model; missed at ss, pending |
| phase_margin | ≥ 45 deg | 54.27 | 46.69 | 55.81 | blocks; model |
| cold_start, cold_start_ppm | ≤ 40 us | 19.02, 18.98 | 19.01, 19.20 | 19.02, 18.94 | blocks; real-number model |
| model_agreement | ≤ 20 % | 14.54 | 11.89 | not run | loop; model against extracted (ss at 3800092, lock 30.71 ps) |

The loop's ladder at tt in that run read each cycle from 3 ns after its edge
pair and gave 50.05 µA; read from before the edge pair, as the ladder now
does at tt, its run gives 55.65 µA, and the model run by hand on that run's
parameters with that gain and shape follows the step within 11.72 %. An
earlier ss loop run, sized on the ladder's slope, stopped 45 cycles after the
step and read lock 157.01 ps on the step's swing (and 9.31 %); the runs are
now sized on the DC current. make cellcheck at tt (3800092) gives the drawn
cell 1.196 times the schematic's slope, 1.189 and 1.112 times its charge at
100 ps late and early, 1.134 and 1.048 at 500 ps, and the schematic's two
signs within 2.96 % from 25 ps and 0.037 fC below.
The ss and ff columns of the standby rows are at 105 C, as are all three of
its corners. signoff/pending lists each open item with its reason, among them
the crossings' misses (doc/runs/crossings.rst) and the run's cost.

Faults planted in copies and caught in that run: cp_twin_nand_weak (one of
the pump's switch drivers weakened; row pump_offset), logic_sync_rising_edge
(the count's synchroniser moved to the rising reference edge; row logic_bench),
layout_cap_via_missing (a via left out of the sampling capacitors' top-plate
stacks in the layout script; caught by LVS in signoff/cp_sampler.toml) and
lpf_zero_resistor_short (the filter's zero resistor drawn a tenth of its
length; caught by benches/loopcheck.py, the loop's phase margin at tt from
the pump, filter, sampler and three bands).

Cost: `make test` took 4,019 s on 8 cores (67 minutes, beside other runs on
the same machine) and 433 CPU-minutes, of which the benches printed 423: loop
134, blocks 90, vco 63, noise 41, standby 40 (the wake run and its oscillator
points included), sampler 39 (fifteen runs), pumpdet 10, pump 5, logic 1 and
leak 0.5. The extraction in the loop's benches added about 13 CPU-minutes to
loop and 8 to sampler against the run at 78a098b (loop 121, sampler 31). That
is far over the 200 CPU-minutes and 30 minutes aimed at, after three recorded
attempts (signoff/pending, run_cost; doc/attempts/run_cost_1.rst to
run_cost_3.rst), and
on a machine with two cores it would not finish within CI's 120 minutes.

![tuning curves at tt](doc/img/tuning_tt.png) ![lock transient at tt](doc/img/lock_tt.png)

The lock transient is drawn by benches/plot_lock.py in `make lock` on a clean
clone of 9c4b47e (the settling run at tt with the extracted cp_sampler). The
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
