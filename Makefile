PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)
CORNER ?= tt

.PHONY: setup test check signoff tone sim crossings clean

setup:
	@for tool in ngspice signoff stdbuf; do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/sky130A" || { echo "PDK_ROOT does not hold sky130A"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config -j $(JOBS) || exit 1; done
	@echo "== open rows in signoff/pending"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

check: test signoff

tone: setup
	signoff sim signoff/mauve_delta.toml tone --corner tt --out build/tone -j 2
	$(PYTHON) benches/spectrum_plot.py build/tone build/tone/spectrum_tt.png

sim: setup
	signoff sim signoff/mauve_delta.toml $(BENCH) --corner $(CORNER) --out build/sim-$(BENCH) -j 2

crossings: setup
	bash benches/crossings.sh

clean:
	rm -rf build
