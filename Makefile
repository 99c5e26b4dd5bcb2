# retimedrectifier

CONFIG := signoff/retimedrectifier.toml
CORES := $(shell nproc)
CORNER ?= tt
BLOCK_BENCHES := bridge switches syncblock comparator ramp
CORNERS := tt ss_cold ff_hot
LAYOUT_PYTHON = $(shell for python in $${PYTHON_EXE:-} python3; do $$python -c 'import klayout.db' 2>/dev/null && echo $$python && break; done)

.PHONY: setup main test measure-tests signoff blocks layout layout-image clean

# Install what the benches and tests need
setup:
	@bash scripts/setup.sh

# Run the whole rectifier at D = 0.40, RL = 50 ohm
main: setup layout
	signoff sim $(CONFIG) d40_rl50 --corner $(CORNER)

# Run the measure tests, draw the core, then sign-off on every configuration
test: setup measure-tests layout signoff

measure-tests:
	python3 tests/run_tests.py

signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config -j $(CORES) || exit 1; \
	done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Run every block bench at every corner and record the figures
blocks: setup
	@mkdir -p build/blocks
	@for bench in $(BLOCK_BENCHES); do \
	  for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) $$bench --corner $$corner | tee build/blocks/$$bench.$$corner.txt; \
	  done; \
	done
	python3 scripts/block_table.py build/blocks > doc/block-results.md

# Draw the core into build/gds/core.gds
layout:
	$(LAYOUT_PYTHON) layout/core.py build/gds/core.gds

# Draw the core's image for the documents
layout-image: layout
	$(LAYOUT_PYTHON) layout/image.py build/gds/core.gds doc/core-layout.png $${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/klayout/tech/sky130A.lyp

clean:
	rm -rf build

# Run every block bench once at each crossing corner and record the figures
# Each bench runs its corners in one signoff process, at most JOBS at once. The locked corners
# run beside them for comparison.
.PHONY: crossings
crossings: CROSSING_CONFIG := benches/crossings/crossings.toml
crossings: CROSSING_CORNERS := ff_hot_lowvdd,ss_hot,ss_rc_low,ff_rc_high
crossings: CROSSING_BENCHES := bridge switches syncblock comparator ramp deadtime trip
crossings: JOBS ?= 3
crossings: setup layout
	@rm -rf build/crossings && mkdir -p build/crossings/locked
	@for bench in $(CROSSING_BENCHES); do \
	  echo "$$bench $(CROSSING_CONFIG) $(CROSSING_CORNERS) build/crossings"; \
	  echo "$$bench $(CONFIG) tt,ss_cold,ff_hot build/crossings/locked"; \
	done | xargs -P $(JOBS) -L 1 sh -c '\
	  echo "crossings: $$0 at $$2 started"; \
	  signoff sim $$1 $$0 --corner $$2 --samples 0 -j 1 --out $$3/$$0 > $$3/$$0.txt 2>&1; \
	  echo "crossings: $$0 at $$2 finished, exit $$?"'
	python3 scripts/crossing_table.py build/crossings > doc/crossing-results.md

# Run the voltage-stress benches at every corner and record each device's worst voltages
# A run that stops early still leaves its waveforms, so the report runs whatever signoff returns.
.PHONY: stress
stress: setup layout
	-signoff sim benches/stress/stress.toml stress_d40_rl50 stress_d60_rl150 --corner tt,ss_cold,ff_hot -j 3 --out build/stress
	python3 scripts/stress.py report --build build/stress --markdown doc/stress-results.md > build/stress/report.txt; \
	  status=$$?; cat build/stress/report.txt; exit $$status

# Sequencer: its co-simulation image, its Icarus benches and its flow
# signoff's startup bench loads the image through d_cosim, so make test builds it first.
COSIM_IMAGE := build/cosim/sequencer.vvp
.PHONY: cosim logic flow
signoff: $(COSIM_IMAGE)

cosim: $(COSIM_IMAGE)

$(COSIM_IMAGE): rtl/sequencer.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -s sequencer -o $@ $<

logic: setup
	signoff sim $(CONFIG) logic --corner tt --out build/logic-bench

flow: setup
	signoff sim $(CONFIG) flow --corner tt --out build/flow-bench

# Waveforms around a V2 crossing for the datasheet
.PHONY: plots
plots: setup layout
	signoff sim benches/plots/plots.toml crossing --corner tt -j 1 --out build/plots
	python3 scripts/plot_waves.py build/plots/spec/crossing/tt/crossing.txt doc/crossing-waves.png \
	  --title "D = 0.40, RL = 50 ohm, tt, core extracted (make plots, bench crossing)"

# Model curves from the block benches at each corner, and the model's check against the transistors
# Both write doc/model-results.md. The check runs four whole-circuit points at tt, JOBS at once
# (2 by default).
.PHONY: model-curves model-check
model-curves: setup layout
	python3 model/curves.py curves

model-check: setup layout
	python3 model/curves.py check

# Run the start-up, reset and link-loss events and record their figures
# Each run is one signoff process on one core, at most JOBS at once. A run that stops early still
# leaves its waveforms, so the report reads whatever signoff returns.
.PHONY: events
events: EVENTS_CONFIG := benches/stress/events.toml
events: EVENT_RUNS := startup:tt startup:ss_cold startup:ff_hot reset_d40:tt reset_full:tt link_loss:ff_hot
events: JOBS ?= 2
events: setup layout
	@mkdir -p build/events
	@for run in $(EVENT_RUNS); do echo $$run | tr ':' ' '; done | xargs -P $(JOBS) -L 1 sh -c '\
	  echo "events: $$0 at $$1 started"; \
	  signoff sim $(EVENTS_CONFIG) $$0 --corner $$1 -j 1 --out build/events/$$0_$$1 > build/events/$$0_$$1.txt 2>&1; \
	  echo "events: $$0 at $$1 finished, exit $$?"'
	python3 scripts/protect.py --build build/events --markdown doc/protection-results.md > build/events/report.txt; \
	  status=$$?; cat build/events/report.txt; exit $$status
