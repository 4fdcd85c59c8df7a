PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/sanquil.toml
JOBS ?= $(shell nproc)
VENV := build/venv

.PHONY: all setup run check test signoff tables review clean layout layout-image

all: clkgen

include rtl/build.mk

# PYTHON PACKAGES
setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --no-cache-dir -r requirements.txt
	touch $@

# CORE LAYOUT
layout: build/layout/ca_core.gds

build/layout/ca_core.gds: layout/ca_core.py $(VENV)/installed
	$(VENV)/bin/python layout/ca_core.py $@

layout-image: build/layout/ca_core.gds
	klayout -zz -rd gds=$< -rd png=doc/img/ca_core_layout.png -r layout/snapshot.py

# SIZING TABLES
tables:
	$(PYTHON) sizing/tables.py

# ONE SINE AT TYPICAL
run: clkgen
	mkdir -p build/run
	SANQUIL_PLOT=$(CURDIR)/build/run/sine_tt.png $(SIGNOFF) sim $(CONFIG) sine --corner tt
	@echo "plot: build/run/sine_tt.png"

# WHAT CI RUNS
check: clkgen test signoff

test:
	$(PYTHON) -m pytest

signoff: clkgen layout
	@echo "== signoff/pending"; cat signoff/pending
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/ca_core.toml

clean:
	rm -rf build

# DESIGN-REVIEW RUNS
review: clkgen
	$(PYTHON) scripts/review.py
