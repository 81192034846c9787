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
commit 8092fe1, with `../shared` beside it and an empty HOME: the unit tests
passed (214), and `signoff run signoff/euclase.toml` ended **SIGNOFF FAIL**.
Two things failed that are not on the pending list: the loop bench stopped at
tt because its ten-cycle run ended one feedback edge short, and the pump fault
did not rebuild the netlist it patches. Both were mended afterwards (the
ten-cycle run goes one period longer; the fault remakes cp's netlist), and the
whole run was not repeated for lack of time, so no verdict of the mended tree
is given here. "Schematic" means transistors of the kit with estimated wire
loads, nothing drawn or extracted; "model" means the loop's equations or the
real-number model with block figures measured in the same bench at that
corner. Random jitter is an estimate from sensitivities and device noise.

| row | limit | tt | ss | ff | bench; source |
|---|---|---|---|---|---|
| band_low, band 0 at 0.9 V | ≤ 1.6 GHz | 1.150 | 0.998 | 1.405 | vco; schematic |
| band_high, band 31 at 2.4 V | ≥ 3.2 GHz | 4.439 | 3.625 | 5.510 | vco; schematic |
| band_overlap, least of 31 pairs | ≥ 3 % | 13.52 | 12.30 | 13.06 | vco; schematic |
| clkcmos_duty, distance from 50 % at 3.2 GHz | ≤ 5 % | 1.09 | 1.68 | 0.47 | vco, one 40 ns point; schematic |
| clkcmos_edge, 20-80 % | ≤ 60 ps | 31.0 | 42.9 | 23.7 | vco; schematic |
| bandwidth_min, every band and N | ≥ 1 MHz | 1.819 | 1.987 | 1.699 | blocks; model (loop equations), Cs and Ron measured |
| bandwidth_max | ≤ 4 MHz | 2.324 | 2.603 | 2.140 | blocks; model |
| phase_margin, sampling delay included | ≥ 45 deg | 59.6 | 59.2 | 57.2 | blocks; model |
| cold_start, lock, worst of M = 4..8 | ≤ 40 us | 17.43 | 19.01 | 19.02 | blocks; real-number model around the RTL |
| cold_start_ppm (the project's), to 100 ppm | ≤ 40 us | 17.59 | 19.42 | 18.88 | blocks; model |
| late_either_sign (the project's), 0.5/0.7/1.3/4 ns | 0 cases | 0 | 0 | 0 | blocks; schematic |
| lock and lock_typical, last 30 cycles | ≤ 100 ps | stopped | refused | 34.75 | loop, settling run under the logic; schematic |
| handover_step (the project's) | ≤ 20 mV | stopped | refused | 0.60 | loop; schematic |
| model_agreement, 500 ps step | ≤ 20 % | stopped | refused | 3.79 | loop; model against schematic |
| lock_count, lock_sign | 0, 1 | stopped | refused | 0, 1 | loop, ten cycles on transistors; schematic |
| power at 3.2 GHz | ≤ 65 mW (tt) | stopped | refused | 46.24 | loop, ten cycles; schematic |
| spur_ref (spur_100m_schematic_dbc) | ≤ -35 dBc | stopped | refused | -71.14 | loop; schematic, pending: the row reads the extracted cell |
| spur_half, worst of five mismatch samples | ≤ -35 dBc | -41.66 | -53.50 | -46.22 | sampler; schematic |
| jitter, 100 kHz-50 MHz | ≤ 8 ps | 10.89 | 12.19 | 10.10 | noise; estimate, schematic; missed after three recorded attempts |
| standby_leak (the project's), 105 C | ≤ 100 pA | 5.85 | 5.05 | 8.46 (bench stopped after it) | standby; schematic |
| standby_relock (relock_schematic_us), 105 C | ≤ 3 us | 1.525 | 1.585 | stopped | standby; model, schematic leakage; pending: the row reads the extracted cell |
| pump_offset (the project's) | ≤ 20 ps | 7.68 | 13.04 | 11.75 | pump; schematic |
| pump_linearity (the project's) | ≤ 10 % | 1.51 | 22.72 | 37.88 | pump; schematic, not converged at ss and ff |
| pump_dead_zone (the project's) | 0 points | 0 | 2 | 1 | pump; schematic, not converged at ss and ff |
| pump_detector_offset (the project's) | ±20 ps | -1.86 | 13.26 | -21.94 | pump; schematic |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | logic: 35 Icarus runs, 233 checks; reset test |
| flow_route, flow_setup, flow_hold | | pending | | | the OpenROAD flow is not built yet |

"stopped" at tt: the loop bench's ten-cycle run found ten feedback edges where
it needs eleven (mended since, not rerun). "refused" at ss: the settling run's
own check found that ngspice stepped back over an edge of the logic's inputs
(130.21 to 130.20 ns), so the RTL had seen an input that the analog run later
took back; the ten cycles at ss ran (count 320, error falling from 495 ps).
The standby bench at ff runs at 105 C, where the oscillator decks stop with
'timestep too small' in cml2cmos's and cml_div4's HBTs. signoff/pending lists
each open item with its reason.

Cost: the benches printed 210 CPU-minutes (bench noise printed its ngspice time
in another form, about 25 CPU-minutes more), and `signoff run` took 45 minutes
of wall time on 8 cores, over the 200 CPU-minutes and 30 minutes aimed at. The
settling run under the logic costs about 35 CPU-minutes a corner.

![tuning curves at tt](doc/img/tuning_tt.png) ![lock transient at tt](doc/img/lock_tt.png)

The plots are drawn by benches/plot_tuning.py and benches/plot_lock.py from
that run's outputs (vco at tt; the loop's settling run at tt, which finished
before the ten-cycle run stopped). doc/img/phase_noise_tt.png is drawn by
benches/plot_noise.py from a hand run of bench noise at tt. Block figures from
each cell's own benches are in doc/datasheet.rst.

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
