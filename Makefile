# holdpll
SHELL := bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := build/signoff/holdpll.sim

.PHONY: test unit lint synth layout layout-plot signoff flow loop vco standby trimstep phase-noise datasheet clean

# Run the tests, build the logic and the layout, then sign off every configuration
test: unit lint synth layout signoff

unit:
	$(PYTHON) -m pytest tests -q

# Lint and synthesise the control logic
lint:
	verilator --lint-only -Wall rtl/holdpll_ctrl.sv

synth:
	@mkdir -p build/logic
	yosys -q -l build/logic/synth.log -p 'read_slang rtl/holdpll_ctrl.sv; synth -top holdpll_ctrl; check -assert; select -assert-none t:$$dlatch t:$$_DLATCH_* t:$$sr; tee -o build/logic/synth_stat.txt stat'
	grep -E '^ +[0-9]+ cells$$' build/logic/synth_stat.txt

# Logic through the kit's OpenROAD flow, with its slack and route figures
flow:
	$(PYTHON) benches/flow.py

# Draw the oscillator from its schematic's sizes
layout:
	$(PYTHON_EXE) layout/vco.py build/layout/vco.gds --schematic spice/vco.sp

layout-plot: layout
	@mkdir -p doc/plots
	$(PYTHON_EXE) layout/plot.py build/layout/vco.gds doc/plots/vco_layout.png --cell vco

signoff:
	@mkdir -p build
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config 2>&1 | tee build/$$(basename $$config .toml).signoff.log || status=1; \
	done; \
	echo "== open items (signoff/pending)"; \
	cat signoff/pending; \
	exit $$status

# Transistor loop at the typical corner, with its plot
loop:
	signoff sim signoff/holdpll.toml loop --corner tt
	@mkdir -p doc/plots
	cp $(SIM).loop/spec/loop/tt/loop_lock.png doc/plots/lock_tt.png

# Band sweep alone
vco:
	signoff sim signoff/holdpll.toml vco --corner tt
	@mkdir -p doc/plots
	cp $(SIM).vco/spec/vco/tt/vco_tuning.png doc/plots/vco_tuning_tt.png

# Phase noise by source from the model bench at the typical corner
phase-noise:
	signoff sim signoff/holdpll.toml model --corner tt
	@mkdir -p doc/plots
	cp $(SIM).model/spec/model/tt/phase_noise.png doc/plots/phase_noise_tt.png

# Standby exit and reference stop on the transistor loop at the typical corner, with its plot
standby:
	signoff sim signoff/holdpll.toml standby --corner tt
	@mkdir -p doc/plots
	cp $(SIM).standby/spec/standby/tt/standby_exit.png doc/plots/standby_exit_tt.png

# One trim code up in lock on the transistor loop at the typical corner, against a run without it
# Its two runs take about 15 minutes on two cores, so CI leaves it out and the README records its result.
trimstep:
	signoff sim signoff/holdpll.toml trimstep --corner tt -j 2

# Datasheet from the last sign-off run
datasheet:
	$(PYTHON) doc/datasheet.py --run build/signoff --out doc/datasheet.md

clean:
	rm -rf build
