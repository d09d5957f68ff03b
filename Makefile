# ------------------------------------------------------------------
# Makefile     lovresidue benches, tests and sign-off
# ------------------------------------------------------------------

SHELL   := /bin/bash
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml %.shared.toml,$(CONFIGS))
CORNER  ?= typ

.PHONY: all sine bench transfer calibration records levels loopgain decks check signoff test plots lengths crossed stress mismatch yield range clean

# main job: the whole stage converting a sine at typical
all: sine

sine: decks netlists
	$(SIGNOFF) sim signoff/lovresidue.toml sine --corner $(CORNER) --out build/sim/sine

# one bench at one corner, as in: make bench BENCH=settling CORNER=slow_hot
bench: decks netlists
	$(SIGNOFF) sim signoff/lovresidue.toml $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)

# charge-domain transfer of DAC, amplifier and load, as in: make transfer CORNER=slow_cold
transfer: netlists
	$(SIGNOFF) sim signoff/lovresidue.toml transfer --corner $(CORNER) --out build/sim/transfer-$(CORNER)

# model with the calibration logic, as in: make calibration CORNER=fast_hot
calibration: netlists
	$(SIGNOFF) sim signoff/lovresidue.toml calibration --corner $(CORNER) --out build/sim/calibration

# 2^20-point calibrated spectrum and the code density of a slow ramp on
# the model, beyond the CI budget
records: netlists
	$(SIGNOFF) sim studies/records.toml records --corner $(CORNER) --out build/records

# calibrated, oracle and frozen SNDR against input level on the model
# with the logic, beyond the CI budget
levels: netlists
	$(SIGNOFF) sim studies/levels.toml levels --corner $(CORNER) --out build/levels
	$(PYTHON) -m lovresidue.plots levels build/levels/spec/levels/$(CORNER) "model with logic, $(CORNER)"

# alpha1 and alpha3 loop gain per window for a set of inputs, from the
# logic bench's model
loopgain:
	$(PYTHON) -m lovresidue.loop_gain

# generated bench decks must match their generator
decks:
	$(PYTHON) -m lovresidue.benchgen build/decks
	@for deck in build/decks/*.sp; do \
	  cmp -s $$deck benches/$$(basename $$deck) || { echo "benches/$$(basename $$deck) is stale: run python3 -m lovresidue.benchgen"; exit 1; }; \
	done

build/decks:
	mkdir -p $@

decks: | build/decks

check: decks
	$(PYTHON) -m pytest -q tests

signoff: decks
	@for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  status=$${PIPESTATUS[0]}; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	  [ $$status -eq 0 ] || exit $$status; \
	done
	@echo "---- signoff/pending ----"
	@cat signoff/pending

test: netlists check signoff

# drawn cells, rebuilt every time because the layout faults patch their
# scripts
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
LAYOUT_CELLS  := resamp comparator ladder cdac

.PHONY: layout netlists
layout:
	@for cell in $(LAYOUT_CELLS); do \
	  echo "$(LAYOUT_PYTHON) layout/$$cell.py build/layout/$$cell.gds"; \
	  $(LAYOUT_PYTHON) layout/$$cell.py build/layout/$$cell.gds || exit 1; \
	done

# the drawn cells' netlists that the benches simulate, from signoff's
# Magic extraction with the fingers of each transistor joined
netlists: layout
	@for cell in $(LAYOUT_CELLS); do \
	  echo "$(PYTHON) layout/extract.py $$cell"; \
	  $(PYTHON) layout/extract.py $$cell || exit 1; \
	done

# datasheet figures from named run folders, by default those of make bench
# BENCH=stage (typ), make calibration and make records at PLOT_CORNER
PLOT_CORNER     ?= fast_hot
STAGE_RUN       ?= build/sim/stage/spec/stage/typ
CALIBRATION_RUN ?= build/sim/calibration/spec/calibration/$(PLOT_CORNER)
RECORDS_RUN     ?= build/records/spec/records/$(PLOT_CORNER)
plots:
	@for cell in $(LAYOUT_CELLS); do \
	  $(LAYOUT_PYTHON) layout/$$cell.py build/layout/$$cell.gds doc/figures/$${cell}_layout.png || exit 1; \
	done
	$(PYTHON) -m lovresidue.plots transfer $(STAGE_RUN)/stage.txt 1.2 "stage ramp, drawn cells extracted, typ"
	$(PYTHON) -m lovresidue.plots calibration $(CALIBRATION_RUN) "model with logic, $(PLOT_CORNER)"
	$(PYTHON) -m lovresidue.plots records $(RECORDS_RUN) "model, $(PLOT_CORNER)"

# shortened stage, sine and transfer benches against their longer forms, at CORNER
lengths: decks
	mkdir -p build/lengths
	$(PYTHON) -c "from lovresidue import benchgen; open('build/lengths/sine_long.sp', 'w').write(benchgen.sine_deck(64, 31, relative=False))"
	$(SIGNOFF) sim studies/lengths.toml stage stage_long sine sine_long transfer transfer_long -j 4 --corner $(CORNER) --out build/lengths/run

# each block's shortest bench at the crossings of process, supply,
# temperature and passives that the locked corners leave out
CROSSINGS := slow_cold_fastpass,fast_hot_low,fast_cold_high,typ_slowpass,typ_fastpass
crossed: decks netlists
	$(SIGNOFF) sim studies/crossed.toml stress transfer startup noise settling comparator --samples 0 -j 4 --corner $(CROSSINGS) --out build/crossed

# sampler stress bench beside the stage ramp that holds its row, at CORNER
stress: decks netlists
	$(SIGNOFF) sim studies/stress.toml stress stage -j 2 --corner $(CORNER) --out build/stress-$(CORNER)

# DAC, amplifier and load over 30 fixed-seed mismatch samples at typical,
# with the bias current's spread
mismatch: netlists
	$(SIGNOFF) sim studies/mismatch.toml transfer --samples 30 -j 4 --corner typ --out build/mismatch

# calibrated SNDR over the same 30 seeds, each sample on its own comparator
# offsets, at typical and at the range grid's worst compression, as in:
# make yield YIELD_CORNER=ss_wcs YIELD_AT="vdd=1.32 temp=-40"
YIELD_SAMPLES ?= 30
YIELD_CORNER  ?= ss_wcs
YIELD_AT      ?= vdd=1.32 temp=-40
YIELD_JOBS    ?= 4
YIELD_OUT     ?= build/yield
yield: netlists
	$(SIGNOFF) sim studies/yield.toml calibration_yield --samples $(YIELD_SAMPLES) -j $(YIELD_JOBS) --corner typ --out $(YIELD_OUT)/typ
	$(SIGNOFF) sim studies/yield.toml calibration_yield --samples $(YIELD_SAMPLES) -j $(YIELD_JOBS) --corner $(YIELD_CORNER) $(addprefix --at ,$(YIELD_AT)) --out $(YIELD_OUT)/worst
	$(PYTHON) -m lovresidue.yield_report --samples $(YIELD_SAMPLES) $(YIELD_OUT)/typ $(YIELD_OUT)/worst

# transfer and nominal comparators over the range grid, then the
# calibration at the grid condition of most compression, picked from the
# transfer runs, and the grid table in RANGE_OUT/range.rst
#
# A locked row missed at a grid condition makes signoff sim exit 1, so its
# status is ignored. The table fails instead on any run that printed no figures.
# The corners are studies/grid.toml's, read only when the target runs.
RANGE_CORNERS  = $(shell $(PYTHON) -m lovresidue.range_table corners)
RANGE_JOBS    ?= 4
RANGE_OUT     ?= build/range
range: decks netlists
	mkdir -p $(RANGE_OUT)
	-$(SIGNOFF) sim studies/grid.toml transfer comparator --samples 0 -j $(RANGE_JOBS) --corner $(RANGE_CORNERS) --at vdd=1.08,1.32 --at temp=-40,85 --out $(RANGE_OUT)/grid
	$(PYTHON) -m lovresidue.range_table worst $(RANGE_OUT)/grid > $(RANGE_OUT)/worst.args
	-$(SIGNOFF) sim studies/grid.toml calibration -j 1 $$(cat $(RANGE_OUT)/worst.args) --out $(RANGE_OUT)/calibration
	$(PYTHON) -m lovresidue.range_table table $(RANGE_OUT)/grid --calibration $(RANGE_OUT)/calibration --rst $(RANGE_OUT)/range.rst

clean:
	rm -rf build
