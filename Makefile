# Boaquell build and checks

PYTHON ?= python3
LAYOUT_PYTHON := $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
BENCHES := function accuracy psr loop load_step startup iq pass_op

.PHONY: all packages benches test pytest signoff layout layout-plot clean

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

# signoff's last line is its verdict, and it exits 1 on SIGNOFF FAIL
signoff: layout
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build spec
