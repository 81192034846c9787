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

RESULTS_TABLE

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
| model/loop.py | the loop's equations in their exact discrete ping-pong form |
| signoff/ | euclase.toml (the configuration), euclase.limits.toml (the locked limits, unchanged), pending |
| doc/ | blocks.rst (ports and levels), datasheet.rst, design_notes.rst, design_review.rst, runs/, attempts/ |
| tests/ | unit tests of the measurements, the tuning rules and the loop's equations |
