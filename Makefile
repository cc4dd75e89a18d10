PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)
CORNER ?= tt

.PHONY: setup test check signoff tone tone-tight sim crossings scan flow plots clean

setup:
	@for tool in ngspice signoff stdbuf iverilog vvp yosys openroad sta; do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/sky130A" || { echo "PDK_ROOT does not hold sky130A"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests

# each run's wall and cpu time, and for the main configuration the length of every simulation
signoff: setup layout flow
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); echo "== signoff run $$config"; start=$$(date +%s); \
	  ( signoff run $$config -j $(JOBS); status=$$?; times > build/times.$$name; exit $$status ) || exit 1; \
	  echo "== $$name: wall time $$(( $$(date +%s) - start )) s, cpu time (user, system) $$(tail -n 1 build/times.$$name)"; \
	done
	@echo "== simulations of the main configuration"
	@$(PYTHON) -m analysis.run_times build/signoff/mauve_delta/spec
	@echo "== open rows in signoff/pending"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

check: test signoff

tone: setup layout
	signoff sim signoff/mauve_delta.toml tone --corner tt --out build/tone -j 2
	$(PYTHON) benches/spectrum_plot.py build/tone build/tone/spectrum_tt.png

tone-tight: setup layout
	signoff sim benches/tone_tight.toml tone --corner tt --out build/tone-tight -j 1
	signoff sim benches/tone_tight.toml trip_sweep --corner tt --out build/trip-tight -j 1

sim: setup layout flow
	signoff sim signoff/mauve_delta.toml $(BENCH) --corner $(CORNER) --out build/sim-$(BENCH) -j 2

crossings: setup layout
	bash benches/crossings.sh

# sndr scans of the model over comparator noise and loop variants, on each corner's sign-off parameter set (about 40 minutes)
scan: setup layout
	for corner in tt ss ff; do signoff sim signoff/mauve_delta.toml sndr --corner $$corner --out build/sim-sndr-$$corner -j 1 || exit 1; done
	$(PYTHON) benches/model_scan.py --out build/scan

# the calibration logic through the stock OpenROAD flow, into build/flow
flow:
	@test -n "$$FLOW_HOME" && test -f "$$FLOW_HOME/Makefile" || { echo "FLOW_HOME does not hold the OpenROAD flow scripts"; exit 1; }
	bash flow/run_flow.sh

# the datasheet's plots from the last run of the main configuration
plots:
	$(PYTHON) doc/plots.py build/signoff/mauve_delta doc

.PHONY: layout pictures
layout:
	@test -n "$$PYTHON_EXE" || { echo "PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	$$PYTHON_EXE layout/latch.py
	$$PYTHON_EXE layout/trim_dac.py
	$$PYTHON_EXE layout/preamp.py
	signoff extract signoff/latch.toml latch
	signoff extract signoff/preamp.toml preamp
	signoff extract signoff/trim_dac.toml trim_dac
	for block in latch preamp trim_dac; do $(PYTHON) layout/merged_extraction.py build/extracted/$$block.spice build/extracted/$$block.merged.spice || exit 1; done

# the layout pictures in doc/ are made from the built GDS
pictures: layout
	for block in latch trim_dac preamp; do $$PYTHON_EXE layout/render.py build/gds/$$block.gds doc/$${block}_layout.png 560 || exit 1; done

clean:
	rm -rf build
