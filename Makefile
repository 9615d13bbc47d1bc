# arlo-bank: `make` is the main job (KIT=sky130 by default), `make test` is what CI runs.
# Set-up (the project's venv) is part of both; .ci/run installs the Debian packages first.

KIT ?= sky130
KITS_SIGNED := sky130
CORES := $(shell nproc)
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
export PYTHONDONTWRITEBYTECODE := 1

.PHONY: all setup views install-views tables signoff test unit pending check-ring check-implants check-taps budgets clean

all: setup views install-views tables signoff pending

# The project's imports (klayout, spicelib, numpy, matplotlib, pytest) in a venv of its own.
setup: $(VENV)/.done
$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e ".[test]"
	touch $@

# GDS, SPICE and LEF views and sizing.spice under build/$(KIT)/. A planted fault's build runs this.
views: setup
	$(PY) -m arlo_bank views --kit $(KIT)
	$(PY) -m arlo_bank extracted --kit $(KIT)

# Copy the built SPICE and LEF views over the committed ones (signoff's [[rebuilt]] compares them).
install-views: views
	$(PY) -m arlo_bank install --kit $(KIT)

# Characterisation tables for sizing, from the extracted cells: built under build/$(KIT)/tables/ and copied to
# designs/tables/$(KIT)/ (committed; signoff's [[rebuilt]] compares them).
tables: views
	$(PY) -m arlo_bank tables --kit $(KIT) --workers $(CORES)
	mkdir -p designs/tables/$(KIT)
	cp build/$(KIT)/tables/*.csv designs/tables/$(KIT)/

signoff: views
	signoff run signoff/lc_core_$(KIT).toml

unit: setup
	$(PY) -m pytest -q tests

pending:
	@echo "== signoff/pending: the open items"
	@cat signoff/pending

# Every cell that holds a pair: a closed p+ tap ring encloses its devices' diffusion (reads the built GDS).
check-ring: setup
	$(PY) -m arlo_bank.checks ring --kit $(KIT)

# Every cell that holds a poly resistor: psdm encloses its poly, body and heads, by rpm.4 (reads the built GDS).
check-implants: setup
	$(PY) -m arlo_bank.checks implants --kit $(KIT)

# Every cell that holds a varactor array: each tap region beside or between its gates holds a licon (reads the built GDS).
check-taps: setup
	$(PY) -m arlo_bank.checks taps --kit $(KIT)

budgets:
	@$(PY) -m arlo_bank.report build/signoff $(KITS_SIGNED:%=lc_core_%)

# What CI runs: unit tests, then views, sign-off and the layout checks for each kit with a configuration, then the open items.
test: unit
	@set -e; for kit in $(KITS_SIGNED); do \
	  $(MAKE) --no-print-directory views KIT=$$kit; \
	  $(PY) -m arlo_bank tables --kit $$kit --workers $(CORES); \
	  signoff run signoff/lc_core_$$kit.toml; \
	  $(MAKE) --no-print-directory check-ring KIT=$$kit; \
	  $(MAKE) --no-print-directory check-implants KIT=$$kit; \
	  $(MAKE) --no-print-directory check-taps KIT=$$kit; \
	done
	@$(MAKE) --no-print-directory budgets pending

clean:
	rm -rf build
