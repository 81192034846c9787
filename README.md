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

All figures below are from one run of `make test` (CI's `.ci/run`) on a clean
clone: `signoff run signoff/euclase.toml`, which ended **SIGNOFF OPEN** (not
signed off: the rows marked pending stand in signoff/pending). "Schematic" means
transistors of the kit with estimated wire loads, nothing drawn or extracted;
"model" means model/loop.py's exact discrete loop with gains measured from the
schematic blocks at that corner.

| row | limit | tt | ss | ff | run (bench) and source |
|---|---|---|---|---|---|
| band_low, band 0 at 0.9 V | ≤ 1.6 GHz | 1.150 | 1.000 | 1.403 | vco: ring, v2i, bias and the three real loads; schematic |
| band_high, band 31 at 2.4 V | ≥ 3.2 GHz | 4.443 | 3.631 | 5.511 | vco; schematic |
| band_overlap, least of 31 pairs | ≥ 3 % | 13.54 | 12.23 | 13.18 | vco; schematic |
| bandwidth_min, every band and N | ≥ 1 MHz | 1.823 | 1.956 | 1.713 | blocks; model, gains from the schematic blocks |
| bandwidth_max | ≤ 4 MHz | 2.312 | 2.545 | 2.148 | blocks; model |
| phase_margin, sampling delay included | ≥ 45 deg | 60.0 | 60.0 | 57.5 | blocks; model |
| lock_typical and lock: last 30 cycles, from preset codes and 1 ns | ≤ 100 ps | 7.8 | 66.3 | 25.4 | loop, settling run: pfd, cp_sampler, lpf, v2i, bias on transistors, ring and dividers in the phase domain fitted at the corner; schematic |
| spur_ref, 100 MHz, 3.2 GHz | ≤ -35 dBc | -70.2 | -70.5 | -65.0 | loop, settling run at the calibrated pump code; schematic (the row asks for the extracted pump and sampler: not drawn yet) |
| lock_count, cycles between feedback edges 1 and 11, less 10 N | 0 | 0 | 0 | 0 | loop, ten reference cycles, every block on transistors; schematic |
| lock_sign | 1 | 1 | 1 | 1 | loop, ten reference cycles; schematic |
| power at 3.2 GHz, both supplies | ≤ 65 mW (tt) | 46.97 | 48.89 | 47.56 | loop, ten reference cycles; schematic |
| late_either_sign (the project's row) | 0 cases | 0 | 0 | 0 | blocks: pfd with feedback 4 ns and 0.5 ns late and early; schematic |
| spur_half, jitter, standby_relock, cold_start, model_agreement | | pending | | | their benches, the model and the logic are not built yet (signoff/pending) |
| logic_bench, logic_reset, flow_route, flow_setup, flow_hold | | pending | | | the logic is not built yet |

Wall time on 8 cores: vco 14-16 min a corner, blocks 13-23 min, loop 37-43 min
(the settling run and the ten transistor cycles side by side); 44 minutes for the
whole run, over the 30 minutes CI aims at.

![tuning curves at tt](doc/img/tuning_tt.png) ![lock transient at tt](doc/img/lock_tt.png)

The plots are drawn by benches/plot_tuning.py and benches/plot_lock.py from
that run's bench outputs (vco at tt; loop's settling run at tt). Block figures
from each cell's own benches are in doc/datasheet.rst.

## Running it

It needs, on the machine: `signoff` (the project's sign-off command: the
checks are its, and only a last line `SIGNOFF PASS` from it is signed off; a
run that ends `SIGNOFF OPEN` has items still on signoff/pending), ngspice 45
with the IHP SG13G2 kit under `$PDK_ROOT`, xschem, GNU make and Python 3 (the
Python packages in requirements.txt, which `.ci/run` installs).

    make lock    # the main job: the loop locking at the typical corner, its figures, and build/plots/lock_tt.png
    make test    # unit tests, then signoff run on each configuration in signoff/, then signoff/pending

`.ci/run` installs the Python packages and runs `make test`. Other targets:
`make netlist` (every xschem leaf into build/netlist/), `make unit DECK=benches/unit/X.sp CORNER=tt`
(one unit bench), `make loop-full` (the all-transistor loop at tt, too long for
CI; its result goes to doc/runs/).

## Where things are

| path | what |
|---|---|
| cells/ | leaf cells, xschem schematics with estimated wire loads (cw_*) |
| spice/ | hand-written levels: cp_sampler (pump, sampler, phase generator), pll_core (the synthesizer below its logic) |
| benches/ | the sign-off benches (vco.py, pll.py for blocks and loop), their decks and measurements, unit benches in benches/unit/, the behavioural reference loop |
| rtl/ | the logic in synthesisable SystemVerilog (top euclase_logic): sequencer, band search, pump trim, lock and loss of lock, registers, standby; manual in doc/logic.rst |
| model/ | the real-number SystemVerilog model around the logic (euclase_model.sv, one block a file, and its testbench euclase_run.sv; doc/model.rst) and loop.py, the loop's equations in their exact discrete ping-pong form with the noise budget |
| benches/logic/, benches/logic.py | the logic's Icarus reset test and its self-checking bench around the model (bench logic) |
| benches/cosim/ | the d_cosim wrapper of the logic that drives the settling run, and its demo deck |
| signoff/ | euclase.toml (the configuration), euclase.limits.toml (the locked limits, unchanged), pending |
| doc/ | blocks.rst (ports and levels), datasheet.rst, design_notes.rst, design_review.rst, runs/, attempts/ |
| tests/ | unit tests of the measurements, the tuning rules, the loop's equations, the model's driver and the logic bench's parsing; tests/cases/ holds the model's nominal parameters, tests/faults/ the planted faults |
