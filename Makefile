# holdpll
SHELL := bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := build/signoff/holdpll.sim

.PHONY: test unit lint synth signoff loop vco standby phase-noise clean

# Run the tests, build the logic, then sign off every configuration
test: unit lint synth signoff

unit:
	$(PYTHON) -m pytest tests -q

# Lint and synthesise the control logic
lint:
	verilator --lint-only -Wall rtl/holdpll_ctrl.sv

synth:
	@mkdir -p build/logic
	yosys -q -l build/logic/synth.log -p 'read_slang rtl/holdpll_ctrl.sv; synth -top holdpll_ctrl; check -assert; select -assert-none t:$$dlatch t:$$_DLATCH_* t:$$sr; tee -o build/logic/synth_stat.txt stat'
	grep -E '^ +[0-9]+ cells$$' build/logic/synth_stat.txt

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

# Standby exit from lock at tt and ss_hot, both ratios (recorded, not gated)
standby:
	@mkdir -p doc/plots build/standby
	for corner in tt ss_hot; do for ratio in 6 8; do \
	  HOLDPLL_RATIO=$$ratio signoff sim signoff/holdpll.toml standby --corner $$corner \
	    2>&1 | tee build/standby/$$corner.n$$ratio.log; \
	  cp $(SIM).standby/spec/standby/$$corner/standby_exit.png doc/plots/standby_exit_$${corner}_n$$ratio.png; \
	done; done

clean:
	rm -rf build
