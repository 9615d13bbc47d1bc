# arlo-bank: `make` is the main job (KIT=sky130 by default), `make test` is what CI runs.
# Set-up (the project's venv) is part of both; .ci/run installs the Debian packages first.

KIT ?= sky130
KITS_SIGNED := sky130 sg13g2
# the layout checks of each kit (those of the parts it builds) and the band plan's second calculations
CHECKS_sky130 := check-ring check-implants check-taps tank-check varactor-check drive-check
CHECKS_sg13g2 := check-ring check-implants klayout-lvs kpex-rows tank-check varactor-check drive-check
CORES := $(shell nproc)
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
export PYTHONDONTWRITEBYTECODE := 1

.PHONY: all setup views install-views tables sizing signoff test kit-test unit pending check-ring check-implants check-taps tank-check varactor-check drive-check klayout-lvs kpex-rows budgets floorplan bench-array clean

all: setup sizing install-views signoff pending

# The project's imports (klayout, spicelib, numpy, matplotlib, pytest) in a venv of its own.
setup: $(VENV)/.done
$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e ".[test]"
	touch $@

# klayout-pex, for the SG13G2 cells' extraction. It supports Python 3.12 and not the 3.11 of the project's venv,
# so it has a venv of its own, filled by uv (pip takes minutes to resolve its dependencies).
KPEX_PYTHON ?= /root/.pyenv/versions/3.12.1/bin/python
KPEX_VENV := .kpex-venv
$(KPEX_VENV)/bin/kpex:
	$(KPEX_PYTHON) -m venv --clear $(KPEX_VENV)
	$(KPEX_VENV)/bin/python -m pip install --quiet uv
	$(KPEX_VENV)/bin/uv pip install --quiet --no-cache --native-tls --python $(KPEX_VENV)/bin/python klayout-pex==0.11.1

# GDS, SPICE and LEF views and sizing.spice under build/$(KIT)/; on SG13G2 also klayout-pex's netlist of every
# cell. A planted fault's build runs this.
views: setup $(if $(filter sg13g2,$(KIT)),$(KPEX_VENV)/bin/kpex)
	$(PY) -m arlo_bank views --kit $(KIT)
	$(PY) -m arlo_bank extracted --kit $(KIT)

# Copy the built SPICE and LEF views over the committed ones (signoff's [[rebuilt]] compares them).
install-views: views
	$(PY) -m arlo_bank install --kit $(KIT)

# Characterisation tables for sizing, from the extracted cells: built under build/$(KIT)/tables/ and copied to
# designs/tables/$(KIT)/ (committed; signoff's [[rebuilt]] compares them), and the tables of Magic's rc
# extractions under build/$(KIT)/figures/ (never committed: their last digits move between environments).
tables: views
	$(PY) -m arlo_bank tables --kit $(KIT) --workers $(CORES)
	mkdir -p designs/tables/$(KIT)
	cp build/$(KIT)/tables/*.csv designs/tables/$(KIT)/

# The band plan: views, tables and plan again until the plan's sizes are those its cells were built at. Writes
# designs/lc_core/$(KIT).plan.toml and copies the committed tables it came from to designs/tables/$(KIT)/.
sizing: setup $(if $(filter sg13g2,$(KIT)),$(KPEX_VENV)/bin/kpex)
	$(PY) -m arlo_bank sizing --kit $(KIT) --workers $(CORES)

# signoff's [[rebuilt]] holds the committed tables and plan to these, made from the views just built.
signoff: views
	$(PY) -m arlo_bank tables --kit $(KIT) --workers $(CORES)
	$(PY) -m arlo_bank sizing --kit $(KIT) --once
	signoff run signoff/lc_core_$(KIT).toml

unit: setup $(KPEX_VENV)/bin/kpex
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

# The tank bench at tt against the band plan's small-signal bands: every band edge within 1 %.
tank-check: setup
	$(PY) -m arlo_bank.sizing.tank_check --kit $(KIT)

# The band plan's varactor C at the per-side amplitude against cv_tran on the extracted varactor at tt: within 2 %.
varactor-check: setup
	$(PY) -m arlo_bank.sizing.varactor_check --kit $(KIT)

# The plan's critical gm against pair_gm at each corner's lossiest band (5 %), and band 10's swing against (4/pi) I Rp (10 %).
drive-check: setup
	$(PY) -m arlo_bank.sizing.drive_check --kit $(KIT)

# The kit's KLayout LVS deck on every cell of the kit (SG13G2), beside signoff's own LVS.
klayout-lvs: setup
	$(PY) -m arlo_bank.checks.klayout_lvs --kit $(KIT)

# The binding rows of the kit's cells on klayout-pex's netlists, which signoff refuses (signoff/pending).
kpex-rows: setup
	$(PY) -m arlo_bank.checks.kpex_rows --kit $(KIT) --workers $(CORES)

budgets:
	@$(PY) -m arlo_bank.report build/signoff $(KITS_SIGNED:%=lc_core_%)

# The band array's built GDS drawn with its units numbered in switching order; a GDS that a fresh build doesn't match is refused.
FLOORPLAN_sky130 := doc/band_array_floorplan.png
FLOORPLAN_sg13g2 := doc/band_array_floorplan_sg13g2.png
floorplan: setup
	$(PY) -m arlo_bank.views.floorplan --kit $(KIT) --cell band_array --out $(FLOORPLAN_$(KIT))

# Printed, not tested: seconds to order, tile and write a 16 x 16 weighted array and the bank, and ms per transient
# step of the built band_array, extracted by signoff and as its schematic (under build/bench_array/).
bench-array: setup
	$(PY) -m arlo_bank.bench_array --kit $(KIT)

# What CI runs: unit tests, then views, sign-off and the layout checks for each kit with a configuration, then the open items.
test: unit
	@set -e; for kit in $(KITS_SIGNED); do $(MAKE) --no-print-directory kit-test KIT=$$kit; done
	@$(MAKE) --no-print-directory budgets pending

kit-test:
	$(MAKE) --no-print-directory signoff KIT=$(KIT)
	@set -e; for check in $(CHECKS_$(KIT)); do $(MAKE) --no-print-directory $$check KIT=$(KIT); done

clean:
	rm -rf build
