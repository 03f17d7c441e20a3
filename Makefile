# holdpll
SHELL := bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := build/signoff/holdpll.sim

.PHONY: test unit signoff loop vco standby clean

# Run the tests, then sign off every configuration
test: unit signoff

unit:
	$(PYTHON) -m pytest tests -q

signoff:
	@mkdir -p build
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config 2>&1 | tee build/$$(basename $$config .toml).signoff.log || status=1; \
	done; \
	echo "== open items (signoff/pending)"; \
	cat signoff/pending; \
	exit $$status

# Transistor loop at the typical corner, with its plots
loop:
	signoff sim signoff/holdpll.toml loop --corner tt
	@mkdir -p doc/plots
	cp $(SIM).loop/spec/loop/tt/loop_lock.png doc/plots/lock_tt.png

# Band sweep alone
vco:
	signoff sim signoff/holdpll.toml vco --corner tt
	@mkdir -p doc/plots
	cp $(SIM).vco/spec/vco/tt/vco_tuning.png doc/plots/vco_tuning_tt.png

# Standby exit from lock at the typical corner (not gated)
standby:
	signoff sim signoff/holdpll.toml standby --corner tt
	@mkdir -p doc/plots
	cp $(SIM).standby/spec/standby/tt/standby_exit.png doc/plots/standby_exit_tt.png

clean:
	rm -rf build
