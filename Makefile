# Boaquell build and checks

PYTHON ?= python3
LAYOUT_PYTHON := $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
BENCHES := function accuracy psr loop load_step startup iq pass_op

.PHONY: all packages benches test pytest signoff layout layout-plot plots crossings clean

all: packages benches

packages:
	@$(PYTHON) -c "import numpy, scipy, pytest, matplotlib" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet --no-cache-dir numpy scipy pytest matplotlib

# every testbench once at the typical corner
benches: packages
	@for bench in $(BENCHES); do \
		signoff sim signoff/boaquell.toml $$bench --corner tt | grep -E "^$$bench tt" || exit 1; \
	done

test: packages pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# the drawn core, which signoff/core.toml judges
layout:
	$(LAYOUT_PYTHON) layout/core.py

layout-plot: layout
	$(LAYOUT_PYTHON) layout/plot.py

# datasheet plots in doc/plots from fresh runs in build/plots
# (make plots PLOTS_FLAGS=--replot draws them again from the last runs)
plots: packages layout-plot
	$(PYTHON) -m boaquell.plots $(PLOTS_FLAGS)

# signoff's last line is its verdict, and it exits 1 on SIGNOFF FAIL
signoff: layout
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# the crossings that the locked corners miss, outside CI; doc/crossings.md records them
CROSSINGS := $(shell sed -n 's/^name = "\(.*\)"$$/\1/p' crossings/boaquell.toml | paste -sd, -)
CROSSING_BENCHES := function accuracy psr loop load_step startup iq

crossings: packages layout
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
		signoff sim crossings/boaquell.toml $$bench --corner $(CROSSINGS) --samples 0 --out build/crossings/$$bench; \
	done | tee build/crossings/results.txt

clean:
	rm -rf build spec
