# ------------------------------------------------------------------
# Makefile     lovresidue benches, tests and sign-off
# ------------------------------------------------------------------

SHELL   := /bin/bash
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER  ?= typ

.PHONY: all sine bench decks check signoff test plots clean

# main job: the whole stage converting a sine at typical
all: sine

sine: decks
	$(SIGNOFF) sim signoff/lovresidue.toml sine --corner $(CORNER) --out build/sim/sine

# one bench at one corner, as in: make bench BENCH=settling CORNER=slow_hot
bench: decks
	$(SIGNOFF) sim signoff/lovresidue.toml $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)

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

test: check signoff

# transfer plot from the typical stage run of make bench BENCH=stage
plots:
	$(PYTHON) -m lovresidue.plots build/sim/stage/spec/stage/typ/stage.txt 1.2 "stage ramp, schematic, typ"

clean:
	rm -rf build
