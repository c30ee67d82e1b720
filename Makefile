# Zalvo flows. `make setup` once; `make` generates and signs off the 16x16 bank.
# Everything built lands in build/ (ignored by git); committed views and reports are regenerated.
PYTHON ?= python3.11
VENV   := .venv
PY     := $(VENV)/bin/python
ZALVO  := $(VENV)/bin/zalvo
BUILD  ?= build
export ZALVO_BUILD := $(BUILD)
# the kit every tool runs on (zalvo refuses another PDK; PDK_ROOT comes from the machine)
export PDK := ihp-sg13g2

.PHONY: all cell setup test test-long variants variants-views bench bench-extracted corners mc500 report spec hand clean

# The main job: the cell (benches, layout sign-off, extracted benches), the family's views (the
# file-size row the datasheet's margins read), then the 16x16 bank (DRC, LVS, extraction, supply
# bounce, march and characterization on the extracted bank, every view).
all: cell variants-views bank
	$(ZALVO) spec

# Every size of the family (8-64 words, 8-32 bits, stagger on/off) without timing views: the
# file-size row.
variants-views: setup
	$(ZALVO) variants --out $(BUILD)/variants

# The whole family signed off (DRC, LVS) and characterized on each variant's own extracted,
# trimmed bank at the four Liberty corners (hours: VARIANTS_CHAR="8x8 64x32" limits it), then
# reports/variants.md from every variant recorded in $(BUILD).
VARIANTS_CHAR ?=
variants: setup
	$(ZALVO) variants --out $(BUILD)/variants --signoff --char $(VARIANTS_CHAR) \
	    --report reports/variants.md

cell: bench glitch-ci signoff bench-extracted layout-picture report

setup: $(VENV)/.installed
$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# Cell benches at the CI corners (TT 3.3 V 27 C, SS 2.0 V 125 C, FF 3.6 V -40/125 C), 40-sample MC.
bench: setup
	$(ZALVO) bench all

# Full PVT grid: 5 process corners x 3 supplies x 3 temperatures.
corners: setup
	$(ZALVO) bench snm wtrip read disturb leakage --corners grid

# Hold SNM, write trip, read swing and leakage again on the Magic extraction of the cell layout.
bench-extracted: setup
	$(ZALVO) bench --view extracted

mc500: setup
	$(ZALVO) bench mc --mc 500

report: setup
	$(ZALVO) report

spec: setup
	$(ZALVO) spec

hand: setup
	$(ZALVO) hand

# The tests on two workers (pytest-xdist), one test module at a time each, in the order of
# tests/conftest.py (the longest modules first, so that the two end together): CI's machine has
# two cores, and a module's ngspice decks share them with the other worker's. `make test` (CI)
# leaves out the tests marked long, which do not fit CI's hour; `make test-long` runs just those.
TEST_WORKERS ?= 2
PYTEST = $(PY) -m pytest -q -n $(TEST_WORKERS) --dist loadfile --no-loadscope-reorder
test: setup
	$(PYTEST) -m "not long"

test-long: setup
	$(PYTEST) -m long

clean:
	rm -rf $(BUILD)

-include mk/*.mk
