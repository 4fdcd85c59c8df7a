PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/sanquil.toml
JOBS ?= $(shell nproc)

.PHONY: all run check test signoff tables review clean

all: clkgen

include rtl/build.mk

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

signoff: clkgen
	@echo "== signoff/pending"; cat signoff/pending
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build

# DESIGN-REVIEW RUNS
review: clkgen
	$(PYTHON) scripts/review.py
