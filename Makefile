# Rutil benches. CORNER is tt, ss or ff (the corners of the limits file).
SHELL := /bin/bash
CORNER ?= tt
PYTHON ?= python3
CONFIG = signoff/rutil.toml
RECORD = runs/$@-$(CORNER).txt

.PHONY: help test unit signoff pending loop pump pump-64 duty duty-seeds duty-path duty-path-codes duty-path-stages duty-path-stages-nominal monitors \
	dline line-seeds line-seeds-outside cell-budget duty-budget dline-crossings tuning-plot tuning window-ends lock-plot bench-env model model-params alpha logic flow flow-png loop-2w margins modes ci-records cpu-table seed-table fallback fallback-toggle fallback-entry jitter jitter-fallback output-at-preset duty-write noise-plot

help:
	@echo "make loop        closed loop on transistors at CORNER (through signoff sim, which exits non-zero while a row misses)"
	@echo "make test        unit tests, then signoff run on the whole configuration"
	@echo "make pump        PFD and pump balance point, nominal and seeds 1001 to 1016"
	@echo "make pump-64     pump balance over seeds 3001 to 3064 at tt and ss"
	@echo "make duty        duty bench, seed 1001 at 1.6 and 3.2 GHz (RUTIL_KWIRE=2 for doubled wire loads)"
	@echo "make duty-seeds  duty bench over seeds 1001 to 1016 with every ordered code change"
	@echo "make duty-path   combiner, tap mux and skew checks of the duty path"
	@echo "make duty-path-codes  each code held at forced lock, with the line's delta and tap buffer terms (RUTIL_KWIRE=2)"
	@echo "make duty-path-stages  set and hold stages alone over seeds 9001 to 9016"
	@echo "make duty-path-stages-nominal  set and hold stages alone, no mismatch (RUTIL_KWIRE=2 for doubled wire loads)"
	@echo "make dline       delay-line range at CORNER (KWIRE=2 for doubled wire loads), with a 1 ps step check"
	@echo "make line-seeds  line and hold-replica delay spread over seeds 1001 to 1016 at tt and ss (LINE_SEEDS_CORNERS)"
	@echo "make line-seeds-outside  the same over seeds 7001 to 7016 at tt"
	@echo "make cell-budget  each device group's share of the delay cell's mismatch at the lock points (CORNER=tt)"
	@echo "make duty-budget  the random duty budget at tt and ss from the seed records, and the cell sigma it leaves"
	@echo "make dline-crossings  line range at the four corner crossings (KWIRE=2 for doubled wire loads)"
	@echo "make tuning-plot tuning curves from runs/tuning-{tt,ss,ff}.txt"
	@echo "make tuning      the held line over vctrl 0.21 to 0.48 V in every band, seed 1001, at tt, ss and ff"
	@echo "make window-ends every band at both window ends over seeds 1001 to 1016, at tt and ss"
	@echo "make monitors    window, harmonic, vctrl monitor, divider and clock detector"
	@echo "make lock-plot   lock transient picture, transistors and model, from the last loop run at tt"
	@echo "make model       block benches and the model's cold start at CORNER"
	@echo "make model-params  regenerate the model's parameter sets model/params/{tt,ss,ff}.txt"
	@echo "make alpha       the model's loop gain at the band ends and lock points over the named seeds, tt, ss and ff"
	@echo "make logic       the logic's reset test and its bench around the model, every corner's parameter set"
	@echo "make fallback    fallback bench at CORNER, seed 1001 at 1.6 and 3.2 GHz"
	@echo "make fallback-toggle  fallback select toggled across the period with the set edge unlocked, ss and ff"
	@echo "make fallback-entry  fallback entry and exit at 80 % duty and 1.6 GHz on transistors, logic in d_cosim"
	@echo "make jitter      hold-edge jitter from kick sensitivities and .noise, at CORNER (ss for the row), both frequencies"
	@echo "make noise-plot  phase noise by source at 1.6 GHz from the last make jitter"
	@echo "make jitter-fallback  the hold edge's jitter in fallback at CORNER and FIN (1.6 or 3.2)"
	@echo "make output-at-preset  clk_out while a search holds the line at band 0's preset, code 6, 3.2 GHz, at CORNER"
	@echo "make duty-write  a duty write's time from the load request to the new duty, 3.2 GHz, forced lock, at CORNER"
	@echo "make flow        the logic through the kit's OpenROAD flow, recorded as runs/flow.txt"
	@echo "make flow-png    picture of the routed logic from the last make flow, doc/img/ctrl_routed.png"
	@echo "make loop-2w     closed loop at CORNER with every wire load doubled, outside signoff"
	@echo "make margins     the margin table in README.md and doc/margins.rst, from the records in runs/"
	@echo "make modes       fallback against normal mode at code 3 in doc/modes.rst, from the records in runs/"
	@echo "make ci-records  copy a CI run's bench output into runs/ci-*.txt (SPEC=CLONE/build/signoff/rutil/spec COMMIT=..., FAULTS=CLONE/build/signoff/rutil/faults)"
	@echo "make cpu-table   the CPU table in README.md from runs/ci-*.txt and runs/ci-time.txt"
	@echo "make seed-table  the named seeds' duty table in README.md and doc/seeds.rst from runs/duty-seeds-*.txt"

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
pump duty-path monitors model fallback fallback-entry jitter cell-budget:
	@mkdir -p runs build
	@set -o pipefail; RUTIL_CORNER=$(CORNER) $(PYTHON) bench/$(subst -,_,$@).py 2>build/$@-$(CORNER).log | tee $(RECORD).new; \
	status=$$?; { echo "# make $@ CORNER=$(CORNER), exit status $$status"; cat $(RECORD).new; } > $(RECORD); rm -f $(RECORD).new; exit $$status

# Duty budget from the line, duty, stage and code records; generated into runs/duty-budget.txt
duty-budget:
	@set -o pipefail; $(PYTHON) scripts/duty_budget.py >runs/$@.txt.new; status=$$?; \
	{ echo "# make duty-budget (python3 scripts/duty_budget.py, generated from runs/line-seeds-*, duty-seeds-*, duty-path-stages-* and duty-path-codes-* at tt and ss), exit status $$status"; \
	  cat runs/$@.txt.new; } >runs/$@.txt; rm -f runs/$@.txt.new; cat runs/$@.txt; exit $$status

# Seeds outside the named set, recorded as runs/pump64-CORNER.txt
PUMP_SEEDS = 3001-3064
PUMP_64_CORNERS ?= tt ss
pump-64:
	@mkdir -p runs build
	@for corner in $(PUMP_64_CORNERS); do \
	  record=runs/pump64-$$corner.txt; \
	  RUTIL_CORNER=$$corner $(PYTHON) bench/pump.py --seeds $(PUMP_SEEDS) --seeds-only 2>build/pump64-$$corner.log >$$record.new; \
	  status=$$?; { echo "# RUTIL_CORNER=$$corner python3 bench/pump.py --seeds $(PUMP_SEEDS) --seeds-only (make pump-64), exit status $$status"; cat $$record.new; } >$$record; \
	  rm -f $$record.new; cat $$record; [ $$status -eq 0 ] || exit $$status; \
	done

# Duty benches outside signoff, recorded the same way: the bench with seed 1001 at both frequencies, the named
# seeds with every ordered code change, and the set and hold stages alone over seeds outside the named set.
DUTY_ARGS_duty = bench/duty.py
DUTY_ARGS_duty-seeds = bench/duty.py --seeds 1001-1016 --changes --workers 4
DUTY_RECORD = runs/$@-$(CORNER)$(if $(filter 2,$(RUTIL_KWIRE)),-2w,).txt
duty duty-seeds:
	@mkdir -p runs build
	@set -o pipefail; RUTIL_CORNER=$(CORNER) $(PYTHON) $(DUTY_ARGS_$@) 2>build/$@-$(CORNER)$(RUTIL_KWIRE).log | tee $(DUTY_RECORD).new; \
	status=$$?; { echo "# $(if $(RUTIL_KWIRE),RUTIL_KWIRE=$(RUTIL_KWIRE) ,)make $@ CORNER=$(CORNER) ($(DUTY_ARGS_$@)), exit status $$status"; cat $(DUTY_RECORD).new; } > $(DUTY_RECORD); rm -f $(DUTY_RECORD).new; exit $$status

# Each code held at forced lock voltage, with the line's systematic terms, recorded the same way and with the tree
# it ran on
DUTY_PATH_CODE = bench/duty_path.py bench/duty.py bench/rutil spice
duty-path-codes:
	@mkdir -p runs build
	@changes=$$(git --no-optional-locks status --porcelain -- $(DUTY_PATH_CODE) | cut -c4- | tr '\n' ' '); \
	tree="working tree on $$(git rev-parse --short HEAD)$${changes:+ with uncommitted $${changes% }}"; \
	set -o pipefail; RUTIL_CORNER=$(CORNER) SIGNOFF_DIR=$${SIGNOFF_DIR:-build/$@-$(CORNER)$(RUTIL_KWIRE)} \
	  $(PYTHON) bench/duty_path.py --codes --workers 2 2>build/$@-$(CORNER)$(RUTIL_KWIRE).log | tee $(DUTY_RECORD).new; \
	status=$$?; { echo "# $(if $(RUTIL_KWIRE),RUTIL_KWIRE=$(RUTIL_KWIRE) ,)make $@ CORNER=$(CORNER) (python3 bench/duty_path.py --codes --workers 2, $$tree), exit status $$status"; \
	  cat $(DUTY_RECORD).new; } > $(DUTY_RECORD); rm -f $(DUTY_RECORD).new; exit $$status

# The set and hold stages alone, over seeds outside the named set or without mismatch, recorded with the tree
STAGE_ARGS_duty-path-stages = --stages 9001-9016
STAGE_ARGS_duty-path-stages-nominal = --stages-nominal
STAGE_CODE = bench/duty_path.py bench/duty.py bench/rutil spice
duty-path-stages duty-path-stages-nominal:
	@mkdir -p runs build
	@changes=$$(git --no-optional-locks status --porcelain -- $(STAGE_CODE) | cut -c4- | tr '\n' ' '); \
	tree="working tree on $$(git rev-parse --short HEAD)$${changes:+ with uncommitted $${changes% }}"; \
	set -o pipefail; RUTIL_CORNER=$(CORNER) SIGNOFF_DIR=$${SIGNOFF_DIR:-build/$@-$(CORNER)$(RUTIL_KWIRE)} \
	  $(PYTHON) bench/duty_path.py $(STAGE_ARGS_$@) 2>build/$@-$(CORNER)$(RUTIL_KWIRE).log | tee $(DUTY_RECORD).new; \
	status=$$?; { echo "# $(if $(RUTIL_KWIRE),RUTIL_KWIRE=$(RUTIL_KWIRE) ,)make $@ CORNER=$(CORNER) (python3 bench/duty_path.py $(STAGE_ARGS_$@), $$tree), exit status $$status"; \
	  cat $(DUTY_RECORD).new; } > $(DUTY_RECORD); rm -f $(DUTY_RECORD).new; exit $$status

# Delay-line range, recorded as runs/dline-CORNER.txt (KWIRE=2: runs/dline-CORNER-2w.txt); the named seeds and
# seeds at tt and ss and seeds outside them at tt; the corner crossings once
LINE_SEEDS_CORNERS = tt ss
KWIRE ?= 1
DLINE_RECORD = runs/dline-$(CORNER)$(if $(filter 2,$(KWIRE)),-2w,).txt
dline:
	@mkdir -p runs build
	@set -o pipefail; RUTIL_CORNER=$(CORNER) $(PYTHON) bench/dline.py --kwire $(KWIRE) --check-1ps 2>build/dline-$(CORNER)-$(KWIRE).log | tee $(DLINE_RECORD).new; \
	status=$$?; { echo "# make dline CORNER=$(CORNER) KWIRE=$(KWIRE) (python3 bench/dline.py --kwire $(KWIRE) --check-1ps), exit status $$status"; cat $(DLINE_RECORD).new; } > $(DLINE_RECORD); rm -f $(DLINE_RECORD).new; exit $$status

line-seeds:
	@mkdir -p runs build
	@for corner in $(LINE_SEEDS_CORNERS); do \
	  record=runs/line-seeds-$$corner.txt; \
	  RUTIL_CORNER=$$corner $(PYTHON) bench/dline.py --seeds 1001-1016 2>build/line-seeds-$$corner.log >$$record.new; \
	  status=$$?; { echo "# RUTIL_CORNER=$$corner python3 bench/dline.py --seeds 1001-1016 (make line-seeds), exit status $$status"; cat $$record.new; } >$$record; \
	  rm -f $$record.new; cat $$record; [ $$status -eq 0 ] || exit $$status; \
	done

line-seeds-outside:
	@mkdir -p runs build
	@record=runs/line-seeds-outside-tt.txt; \
	RUTIL_CORNER=tt $(PYTHON) bench/dline.py --seeds 7001-7016 2>build/line-seeds-7001-7016.log >$$record.new; \
	status=$$?; { echo "# RUTIL_CORNER=tt python3 bench/dline.py --seeds 7001-7016 (make line-seeds-outside), exit status $$status"; cat $$record.new; } >$$record; \
	rm -f $$record.new; cat $$record; exit $$status

dline-crossings:
	@mkdir -p runs build
	@for crossing in ss_cold ff_hot_low ss_passives_low ff_passives_high; do \
	  record=runs/dline-$$crossing$(if $(filter 2,$(KWIRE)),-2w,).txt; \
	  $(PYTHON) bench/dline.py --crossing $$crossing --kwire $(KWIRE) 2>build/dline-$$crossing-$(KWIRE).log >$$record.new; \
	  status=$$?; { echo "# python3 bench/dline.py --crossing $$crossing --kwire $(KWIRE) (make dline-crossings KWIRE=$(KWIRE)), exit status $$status"; cat $$record.new; } >$$record; \
	  rm -f $$record.new; \
	done

tuning-plot:
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) scripts/plot_tuning.py runs/tuning-tt.txt runs/tuning-ss.txt runs/tuning-ff.txt doc/img/tuning_curves.png

# The held line's tuning (runs/tuning-CORNER.txt) and the named seeds at the window's ends
# (runs/window-ends-CORNER.txt), one corner after another; every corner runs and is recorded, failures too.
TUNING_WORKERS ?= 3
TUNING_ARGS_tuning = sweep --check-step
TUNING_ARGS_window-ends = window-ends --seeds 1001-1016
TUNING_CORNERS_tuning = tt ss ff
TUNING_CORNERS_window-ends = tt ss
TUNING_CODE = bench/tuning.py bench/dline.py bench/dline.sp bench/monitors.py bench/rutil spice
tuning window-ends:
	@mkdir -p runs build
	@status=0; for corner in $(TUNING_CORNERS_$@); do \
	  changes=$$(git --no-optional-locks status --porcelain -- $(TUNING_CODE) | cut -c4- | tr '\n' ' '); \
	  tree="working tree on $$(git rev-parse --short HEAD)$${changes:+ with uncommitted $${changes% }}"; \
	  record=runs/$@-$$corner.txt; command="python3 bench/tuning.py $(TUNING_ARGS_$@) --workers $(TUNING_WORKERS)"; \
	  RUTIL_CORNER=$$corner SIGNOFF_DIR=build/$@-$$corner $(PYTHON) bench/tuning.py $(TUNING_ARGS_$@) --workers $(TUNING_WORKERS) \
	    2>build/$@-$$corner.log >$$record.new; \
	  result=$$?; { echo "# RUTIL_CORNER=$$corner $$command (make $@, $$tree), exit status $$result"; cat $$record.new; } >$$record; \
	  rm -f $$record.new; tail -n 4 $$record; [ $$result -eq 0 ] || status=$$result; \
	done; exit $$status

# Corner and cells for running a bench deck by hand: cd build/bench && ngspice ../../bench/NAME.sp
bench-env:
	$(PYTHON) -c "import sys; sys.path.insert(0, 'bench'); from rutil import sim; sim.hand_run_files(sim.current_corner('$(CORNER)'))"

lock-plot:
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) scripts/plot_lock.py build/signoff doc/img/lock_transient.png

# The parameter sets that the logic bench reads, one a corner, from the same script as bench model
model-params:
	@mkdir -p build
	@for corner in tt ss ff; do \
	  RUTIL_CORNER=$$corner SIGNOFF_DIR=build/model-params-$$corner $(PYTHON) bench/model.py --write model/params/$$corner.txt \
	    >build/model-params-$$corner.out 2>build/model-params-$$corner.log & \
	done; status=0; for job in $$(jobs -p); do wait $$job || status=1; done; \
	cat build/model-params-*.out; exit $$status

# The model's loop gain with the named seeds' pump currents, one corner after another, recorded as
# runs/alpha-CORNER.txt
ALPHA_WORKERS ?= 2
alpha:
	@mkdir -p runs build
	@for corner in tt ss ff; do \
	  record=runs/alpha-$$corner.txt; \
	  RUTIL_CORNER=$$corner SIGNOFF_DIR=build/alpha-$$corner $(PYTHON) bench/model.py --alpha --workers $(ALPHA_WORKERS) \
	    2>build/alpha-$$corner.log >$$record.new; \
	  status=$$?; { echo "# RUTIL_CORNER=$$corner python3 bench/model.py --alpha --workers $(ALPHA_WORKERS) (make alpha), exit status $$status"; \
	    cat $$record.new; } >$$record; \
	  rm -f $$record.new; cat $$record; [ $$status -eq 0 ] || exit $$status; \
	done

logic:
	@mkdir -p runs build
	@set -o pipefail; $(PYTHON) bench/logic.py 2>build/logic.log | tee runs/logic.txt.new; \
	status=$$?; { echo "# make logic (python3 bench/logic.py), exit status $$status"; cat runs/logic.txt.new; } > runs/logic.txt; rm -f runs/logic.txt.new; exit $$status

# The closed loop with every wire load doubled, recorded as runs/loop-CORNER-2w.txt
loop-2w:
	@mkdir -p runs build
	@set -o pipefail; RUTIL_KWIRE=2 RUTIL_CORNER=$(CORNER) SIGNOFF_DIR=build/loop-2w-$(CORNER) $(PYTHON) bench/loop.py \
	  2>build/loop-2w-$(CORNER).log | tee runs/loop-$(CORNER)-2w.txt.new; \
	status=$$?; { echo "# RUTIL_KWIRE=2 make loop-2w CORNER=$(CORNER) (python3 bench/loop.py, transistor schematic and model, seed 1001), exit status $$status"; \
	  cat runs/loop-$(CORNER)-2w.txt.new; } > runs/loop-$(CORNER)-2w.txt; rm -f runs/loop-$(CORNER)-2w.txt.new; exit $$status

# The logic's flow, recorded with what it printed; its work folder stays in build/flow for flow-png
flow:
	@mkdir -p runs build
	@set -o pipefail; SIGNOFF_DIR=build $(PYTHON) bench/flow.py 2>build/flow-bench.log | tee runs/flow.txt.new; \
	status=$$?; { echo "# make flow (python3 bench/flow.py on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with changes')), exit status $$status"; \
	  cat runs/flow.txt.new; } > runs/flow.txt; rm -f runs/flow.txt.new; exit $$status

flow-png:
	$${PYTHON_EXE:?PYTHON_EXE must name a Python with the klayout module} scripts/flow_png.py \
	  build/flow/results/asap7/rutil_ctrl/base/6_final.gds doc/img/ctrl_routed.png --size 480

margins:
	$(PYTHON) scripts/margin_table.py

modes:
	$(PYTHON) scripts/mode_table.py

ci-records:
	$(PYTHON) scripts/ci_records.py $(SPEC) $(COMMIT) $(if $(FAULTS),--faults $(FAULTS),)

cpu-table:
	$(PYTHON) scripts/cpu_table.py

seed-table:
	$(PYTHON) scripts/seed_table.py

# Fallback select toggled both ways at every 10 ps of the period, ss and ff in parallel, recorded as
# runs/fallback-toggle-CORNER.txt
fallback-toggle:
	@mkdir -p runs build
	@for corner in ss ff; do \
	  ( record=runs/fallback-toggle-$$corner.txt; \
	    RUTIL_CORNER=$$corner SIGNOFF_DIR=build/fallback-toggle-$$corner $(PYTHON) bench/fallback_toggle.py 2>build/fallback-toggle-$$corner.log >$$record.new; \
	    status=$$?; { echo "# RUTIL_CORNER=$$corner python3 bench/fallback_toggle.py (make fallback-toggle), exit status $$status"; cat $$record.new; } >$$record; \
	    rm -f $$record.new; exit $$status ) & \
	done; status=0; for job in $$(jobs -p); do wait $$job || status=1; done; \
	cat runs/fallback-toggle-ss.txt runs/fallback-toggle-ff.txt; exit $$status

noise-plot:
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) scripts/plot_noise.py build/run/jitter_1p6/phase_noise.csv doc/img/phase_noise_ss.png

# Fallback's own jitter at one input frequency (FIN), recorded as runs/jitter-fallback-CORNER-1p6.txt or -3p2.txt
FIN = 1.6
jitter-fallback:
	@mkdir -p runs build
	@record=runs/$@-$(CORNER)-$(subst .,p,$(FIN)).txt; set -o pipefail; \
	RUTIL_CORNER=$(CORNER) SIGNOFF_FIN=$(FIN) SIGNOFF_DIR=$${SIGNOFF_DIR:-build/$@-$(CORNER)-$(FIN)} \
	  $(PYTHON) bench/jitter.py --fallback --workers 2 2>&1 | tee $$record.new; status=$$?; \
	{ echo "# make jitter-fallback CORNER=$(CORNER) FIN=$(FIN) (python3 bench/jitter.py --fallback --workers 2; standard error and output as printed), exit status $$status"; \
	  cat $$record.new; } > $$record; rm -f $$record.new; exit $$status

# The output during a search (review R43): clk_out while the line sits at band 0's preset with the PFD in reset and
# fb low, code 6 at 3.2 GHz, recorded as runs/output-at-preset-CORNER.txt (RUTIL_KWIRE=2: -2w) with the tree it ran on
OUTPUT_PRESET_CODE = bench/output_at_preset.py bench/output_at_preset.sp bench/preset.sp bench/duty.py bench/rutil spice
output-at-preset:
	@mkdir -p runs build
	@changes=$$(git --no-optional-locks status --porcelain -- $(OUTPUT_PRESET_CODE) | cut -c4- | tr '\n' ' '); \
	tree="working tree on $$(git rev-parse --short HEAD)$${changes:+ with uncommitted $${changes% }}"; \
	set -o pipefail; RUTIL_CORNER=$(CORNER) SIGNOFF_DIR=$${SIGNOFF_DIR:-build/$@-$(CORNER)$(RUTIL_KWIRE)} \
	  $(PYTHON) bench/output_at_preset.py 2>build/$@-$(CORNER)$(RUTIL_KWIRE).log | tee $(DUTY_RECORD).new; \
	status=$$?; { echo "# $(if $(RUTIL_KWIRE),RUTIL_KWIRE=$(RUTIL_KWIRE) ,)make $@ CORNER=$(CORNER) (python3 bench/output_at_preset.py, $$tree), exit status $$status"; \
	  cat $(DUTY_RECORD).new; } > $(DUTY_RECORD); rm -f $(DUTY_RECORD).new; exit $$status

# A duty write's time to the output (review R42): code changes at 3.2 GHz and forced lock, each timed from the
# select retimer's load request to the first period at the new duty, recorded as runs/duty-write-CORNER-3p2.txt
# (the late chain, with the request in the last 60 ps of a track, runs by hand: bench/duty_path.py --writes
# --write-chain late, recorded as runs/duty-write-tt-3p2-late.txt)
WRITE_RECORD = runs/duty-write-$(CORNER)-3p2.txt
duty-write:
	@mkdir -p runs build
	@changes=$$(git --no-optional-locks status --porcelain -- $(DUTY_PATH_CODE) | cut -c4- | tr '\n' ' '); \
	tree="working tree on $$(git rev-parse --short HEAD)$${changes:+ with uncommitted $${changes% }}"; \
	set -o pipefail; RUTIL_CORNER=$(CORNER) SIGNOFF_DIR=$${SIGNOFF_DIR:-build/$@-$(CORNER)} \
	  $(PYTHON) bench/duty_path.py --writes --workers 2 2>build/$@-$(CORNER).log | tee $(WRITE_RECORD).new; \
	status=$$?; { echo "# make $@ CORNER=$(CORNER) (python3 bench/duty_path.py --writes --workers 2, $$tree), exit status $$status"; \
	  cat $(WRITE_RECORD).new; } > $(WRITE_RECORD); rm -f $(WRITE_RECORD).new; exit $$status
