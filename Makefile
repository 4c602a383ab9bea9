# Rutil benches. CORNER is tt, ss or ff (the corners of the limits file).
SHELL := /bin/bash
CORNER ?= tt
PYTHON ?= python3
CONFIG = signoff/rutil.toml
RECORD = runs/$@-$(CORNER).txt

.PHONY: help test unit signoff pending loop pump duty-path monitors lock-plot bench-env

help:
	@echo "make loop        closed loop on transistors at CORNER (through signoff sim)"
	@echo "make test        unit tests, then signoff run on the whole configuration"
	@echo "make pump        PFD and pump balance point, nominal and seeds 1001 to 1016"
	@echo "make duty-path   combiner, tap mux and skew checks of the duty path"
	@echo "make monitors    window, harmonic, vctrl monitor, divider and clock detector"
	@echo "make lock-plot   lock transient picture from the last loop run at tt"

test: unit signoff

unit:
	$(PYTHON) -m unittest discover -s tests -t .

signoff:
	signoff run $(CONFIG)
	@echo "open items (signoff/pending):"
	@cat signoff/pending

pending:
	@cat signoff/pending

loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

# Block benches outside signoff; each records what it printed, failures too.
pump duty-path monitors:
	@mkdir -p runs build
	@set -o pipefail; RUTIL_CORNER=$(CORNER) $(PYTHON) bench/$(subst -,_,$@).py 2>build/$@-$(CORNER).log | tee $(RECORD).new; \
	status=$$?; { echo "# make $@ CORNER=$(CORNER), exit status $$status"; cat $(RECORD).new; } > $(RECORD); rm -f $(RECORD).new; exit $$status

# Corner and cells for running a bench deck by hand: cd build/bench && ngspice ../../bench/NAME.sp
bench-env:
	$(PYTHON) -c "import sys; sys.path.insert(0, 'bench'); from rutil import sim; sim.hand_run_files(sim.current_corner('$(CORNER)'))"

lock-plot:
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) scripts/plot_lock.py build/signoff doc/img/lock_transient.png
