PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all proof test deps netlists crossings

all: test

deps:
	$(PYTHON) -m pip install --quiet --root-user-action=ignore -r requirements.txt

# generated netlists, written again on every run and compared with the committed copy
netlists:
	$(PYTHON) tools/divider.py cells/divider.spice
	@git diff --quiet -- cells/divider.spice || { echo "cells/divider.spice differs from tools/divider.py" >&2; exit 1; }

# release proof: the function testbench at typical
proof: deps netlists
	@mkdir -p build
	$(SIGNOFF) sim signoff/bitshuntamp.toml function --corner tt | tee build/proof.log
	@grep -o 'gain=[-0-9.e+]*' build/proof.log | sed 's/^/bitshuntamp typical /'

test: deps netlists
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run -v $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

# crossings of the specification's ranges, outside CI: every bench once,
# without mismatch, printed as CROSSING BENCH NAME = VALUE
CROSSINGS := ff_rwcs_3v6_125 ff_3v0_125 ss_rbcs_3v0_m40

# signoff sim also exits 1 on a missed row, so its status is not used. A
# crossing fails when a bench prints no figures there.
crossings: deps netlists
	@mkdir -p build/crossings
	@benches=$$($(PYTHON) tools/crossings.py benches tools/crossings.toml) || exit 1; \
	status=0; \
	for corner in $(CROSSINGS); do \
		$(SIGNOFF) sim tools/crossings.toml $$benches --corner $$corner --samples 0 -j 2 \
			--out build/crossings/$$corner > build/crossings/$$corner.log 2>&1; \
		$(PYTHON) tools/crossings.py figures $$corner build/crossings/$$corner.log $$benches || status=1; \
	done; \
	exit $$status
