SIGNOFF ?= signoff
CONFIG := signoff/sanquil.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV := build/venv
PYTHON := $(VENV)/bin/python

# the benches that signoff starts as python3 find the venv first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup run check test signoff tables review clean layout layout-image layout-signoff wiring

all: clkgen

include rtl/build.mk

# PYTHON PACKAGES
setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --no-cache-dir -r requirements.txt
	touch $@

# CORE LAYOUT
layout: build/layout/ca_core.gds

build/layout/ca_core.gds: layout/ca_core.py $(VENV)/installed
	$(PYTHON) layout/ca_core.py $@

layout-image: build/layout/ca_core.gds
	klayout -zz -rd gds=$< -rd png=doc/img/ca_core_layout.png -r layout/snapshot.py

# SIZING TABLES
tables: setup
	$(PYTHON) sizing/tables.py

# ONE SINE AT TYPICAL
run: setup clkgen layout
	mkdir -p build/run
	SANQUIL_PLOT=$(CURDIR)/build/run/sine_tt.png $(SIGNOFF) sim $(CONFIG) sine --corner tt
	@echo "plot: build/run/sine_tt.png"

# WHAT CI RUNS
# The whole channel sign-off on the extracted core needs about 20 CPU-hours, far past CI's two hours.
# CI runs the drawn core's sign-off, which also compares the lock, and the channel benches with short
# runs against their rows; `make signoff` runs every row.
check: setup clkgen layout test wiring
	@echo "== signoff/pending"; cat signoff/pending
	$(SIGNOFF) run signoff/ca_core.toml
	$(SIGNOFF) sim $(CONFIG) phases stability linearity
	$(SIGNOFF) sim $(CONFIG) supply sine --corner tt

test: setup
	$(PYTHON) -m pytest

# every configuration runs, and the target fails if any of them did
signoff: setup clkgen layout
	@echo "== signoff/pending"; cat signoff/pending
	@status=0; for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# DRAWN CORE ALONE
layout-signoff: setup layout
	$(SIGNOFF) run signoff/ca_core.toml; status=$$?; $(MAKE) --no-print-directory wiring && exit $$status

# the extraction's wiring on INP and the outputs, and the couplings onto INP, against their budgets
wiring: setup layout
	$(SIGNOFF) extract signoff/ca_core.toml ca_core
	$(PYTHON) layout/wiring.py

clean:
	rm -rf build

# DESIGN-REVIEW RUNS
review: setup clkgen
	$(PYTHON) scripts/review.py
