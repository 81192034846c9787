# euclase-fabric: build and run.
#   make lock   the loop locking at the typical corner: figures and a plot of the lock transient
#   make test   unit tests, then signoff on each configuration, then the pending list
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
# xschem keeps state under $HOME; CI runs with an empty HOME, so give it a folder of the build.
XHOME := $(CURDIR)/build/home
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist layout layout-plot lock test unit loop-full clean lint cosim cosim-demo model crossings drift noise wake cellcheck spur-step
all: netlist

netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(XHOME)/.xschem
	HOME=$(XHOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem gave no subcircuit $* (see build/netlist/$*.log)"; exit 1; }

# cp_sampler drawn in Magic from the kit's generators, and its schematic for LVS.
# Magic leaves EXTBlock off its rppd, so extblock.py adds it to the GDS.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
DRAWN := build/netlist/cp.spice build/netlist/sampler.spice build/netlist/nonoverlap.spice spice/cp_sampler.spice

layout: build/layout/cp_sampler.gds build/lvs/cp_sampler.spice

build/layout/cp_sampler.gds: layout/cp_sampler.tcl layout/extblock.py
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/cp_sampler.tcl > magic.log 2>&1
	@test -s $@ || { echo "magic wrote no $@ (see build/layout/magic.log)"; exit 1; }
	$(KLAYOUT_PYTHON) layout/extblock.py $@

# doc/img/cp_sampler_layout.png, a generated file
layout-plot: layout
	$(KLAYOUT_PYTHON) layout/plot.py build/layout/cp_sampler.gds doc/img/cp_sampler_layout.png

# The schematics' estimated wire loads (cw_*) stay out of the LVS schematic.
build/lvs/cp_sampler.spice: $(DRAWN)
	@mkdir -p build/lvs
	grep -hv '^cw_' $^ > $@

# The drawn cp_sampler against its schematic in the loop's own deck, outside CI:
# the pump's charge against phase error and the capacitors' swap, at every corner.
CELLCHECK_CORNERS ?= tt ss ff
cellcheck: netlist layout
	signoff extract signoff/cp_sampler.toml
	@set -e; for c in $(CELLCHECK_CORNERS); do $(PYTHON) benches/cellcheck.py --corner $$c; done

# One unit deck at one corner: make unit DECK=benches/unit/ring_tb.sp CORNER=tt
CORNER ?= tt
unit: netlist
	$(PYTHON) benches/rundeck.py $(DECK) --corner $(CORNER)

# The main job: the loop at the typical corner, its figures, a plot of its lock transient,
# and the rows it leaves unmet. Ends 0 when the loop locks.
lock: netlist layout
	$(PYTHON) benches/lockjob.py

# Unit tests, then sign-off on every configuration, then the pending list.
# Each bench prints its wall time; they are gathered after the run.
test: netlist layout
	@echo "load average before the run (1, 5, 15 min): $$(cut -d' ' -f1-3 /proc/loadavg) on $$(nproc) cores"
	$(PYTHON) -m pytest -q tests
	@set -e; for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); start=$$(date +%s); \
	  signoff run $$c | tee build/signoff-$$n.log; \
	  echo "signoff run $$c: $$(( $$(date +%s) - start )) s"; \
	  grep -h "wall time" build/signoff/$$n/spec/*/*/command.log 2>/dev/null | sort || true; \
	  grep -h "wall time" build/signoff/$$n/spec/*/*/command.log 2>/dev/null | \
	    awk '{for (i = 1; i < NF; i++) if ($$i == "cpu") cpu += $$(i + 1)} END {printf "cpu time of the benches: %.1f min\n", cpu / 60}'; \
	  tail -1 build/signoff-$$n.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' ; \
	done
	@echo "load average at the end (1, 5, 15 min): $$(cut -d' ' -f1-3 /proc/loadavg) (a figure above the core count means that other work shared the machine)"
	@echo "--- signoff/pending: what is not met or not built yet"; cat signoff/pending

# The all-transistor loop at tt, settling from preset codes: too long for CI; its
# result (a failure too) and CPU time go to doc/runs/loop_full_tt.txt.
loop-full: netlist
	cd benches && $(PYTHON) loopfull.py --corner tt

# The in-lock spur and its floor again at half the largest step, from the state that
# bench loop left at CORNER (signoff sim first; FOLDER names its run folder if signoff
# sim had --out); the record goes to doc/runs/spur_step_CORNER.txt.
spur-step:
	cd benches && $(PYTHON) spurstep.py --corner $(CORNER) $(if $(FOLDER),--folder $(abspath $(FOLDER)))

# The ring's whole wake from standby on transistors, 105 C, tt, ss and ff, set against
# bench standby's cheap estimate: too long for CI; the record goes to doc/runs/wake.rst.
wake: netlist
	$(PYTHON) benches/wake.py

# The noise estimate at tt and its plot, doc/img/phase_noise_tt.png (a generated file)
noise: netlist
	signoff sim signoff/euclase.toml noise --corner tt
	cd benches && $(PYTHON) plot_noise.py ../build/signoff/euclase.sim.noise/spec/noise/tt ../doc/img/phase_noise_tt.png

# Each block's shortest unit bench at the crossings of the ranges, outside CI.
# The record, failures too, goes to doc/runs/crossings.rst.
crossings: netlist
	$(PYTHON) benches/crossings.py

# The band searched at one temperature extreme, read at the other (tt, ss, ff,
# M = 4..8), outside CI. The record goes to doc/runs/drift.rst.
drift: netlist
	$(PYTHON) benches/drift.py

# The logic: Verilator's lint, and the d_cosim image that the settling run loads.
lint:
	verilator --lint-only -Wall --top-module euclase_logic $(sort $(wildcard rtl/*.sv))

cosim: build/cosim/euclase_cosim.vvp

build/cosim/euclase_cosim.vvp: benches/cosim/euclase_cosim.sv $(wildcard rtl/*.sv)
	@mkdir -p build/cosim
	iverilog -g2012 -s euclase_cosim -o $@ benches/cosim/euclase_cosim.sv $(sort $(wildcard rtl/*.sv))

cosim-demo: build/cosim/euclase_cosim.vvp
	cd build/cosim && ngspice -b ../../benches/cosim/demo.sp

# The real-number model's figures with the nominal parameters
model:
	$(PYTHON) benches/modelrun.py tests/cases/model_nominal.params --folder build/model --workers 4

clean:
	rm -rf build
