PYTHON ?= python3
SIGNOFF ?= signoff
KLAYOUT ?= klayout
KIT_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all proof test deps netlists layout extracted picture rules crossings xa-sweep datasheet

all: test

deps:
	$(PYTHON) -m pip install --quiet --root-user-action=ignore -r requirements.txt

# generated netlists and the operating-point guess, written again whenever
# one of their inputs changed and compared with the committed copies
# The stamp keeps make proof and make test of one CI run from simulating the
# guess twice.
NETLIST_INPUTS := $(wildcard cells/*.spice) $(wildcard signoff/*.toml) benches/fixture.inc \
	tools/divider.py tools/nodeset.py tools/oppoint.sp tools/nodeset.toml tools/crossings.toml tools/crossings.py

netlists: build/netlists.stamp

build/netlists.stamp: $(NETLIST_INPUTS)
	$(PYTHON) tools/divider.py cells/divider.spice
	@git diff --quiet -- cells/divider.spice || { echo "cells/divider.spice differs from tools/divider.py" >&2; exit 1; }
	$(PYTHON) tools/nodeset.py benches/nodeset.inc
	@git diff --quiet -- benches/nodeset.inc || { echo "benches/nodeset.inc differs from tools/nodeset.py" >&2; exit 1; }
	@mkdir -p build
	@touch $@

# drawn blocks in build/gds, each with its centroid check
DRAWN := gm_core summing_stage

# Each drawing runs with a temp folder of its own. The kit's PCell library
# writes every preprocessed module there under a fixed name and deletes it
# once loaded, so two builds at once (the fault copies under signoff) took
# the file from each other and one failed.
layout:
	@for cell in $(DRAWN); do \
		scratch=$$(mktemp -d); \
		TMPDIR=$$scratch KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/$$cell.py; status=$$?; \
		rm -rf $$scratch; [ $$status = 0 ] || exit 1; \
	done

picture: layout
	@for cell in $(DRAWN); do $(KLAYOUT) -zz -rd cell=$$cell -r layout/picture.py || exit 1; done

# Magic's extraction of each drawn block, build/extracted/CELL.spice, whose
# matched nets the layout tests compare, and the project's netlist from it,
# build/extracted/CELL.wells.spice, which every testbench simulates
extracted: deps layout
	@for cell in $(DRAWN); do \
		$(SIGNOFF) extract signoff/$$cell.toml $$cell || exit 1; \
		$(PYTHON) tools/extracted.py $$cell || exit 1; \
	done

# release proof: the function testbench at typical, on the drawn core
proof: deps netlists layout extracted
	@mkdir -p build
	$(SIGNOFF) sim signoff/bitshuntamp.toml function --corner tt | tee build/proof.log
	@grep -o 'gain=[-0-9.e+]*' build/proof.log | sed 's/^/bitshuntamp typical /'

# The configurations run at once, each with a temp folder of its own for the
# kit's PCell library (see layout).
test: deps netlists layout extracted rules
	$(PYTHON) -m pytest -q tests
	@mkdir -p build
	@pids=""; for config in $(CONFIGS); do \
		( scratch=$$(mktemp -d); \
		  TMPDIR=$$scratch $(SIGNOFF) run -v $$config > build/$$(basename $$config .toml).signoff.log 2>&1; \
		  echo $$? > build/$$(basename $$config .toml).signoff.status; rm -rf $$scratch ) & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid; done; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		cat build/$$(basename $$config .toml).signoff.log; \
	done; \
	status=0; echo "== exit status of each signoff run"; \
	for config in $(CONFIGS); do \
		code=$$(cat build/$$(basename $$config .toml).signoff.status 2>/dev/null || echo missing); \
		echo "$$config: $$code, $$(grep '^SIGNOFF' build/$$(basename $$config .toml).signoff.log || echo 'no verdict line')"; \
		[ "$$code" = 0 ] || status=1; \
	done; \
	exit $$status
	@echo "== signoff/pending"
	@cat signoff/pending

# crossings of the specification's ranges, outside CI: every bench once,
# without mismatch. A run that fails, or a binding row missed at a crossing,
# fails the target after every crossing has run.
CROSSINGS := ff_rwcs_3v6_125 ff_3v0_125 ss_rbcs_3v0_m40

crossings: deps netlists
	@benches=$$($(PYTHON) tools/crossings.py tools/crossings.toml) || exit 1; \
	status=0; \
	for corner in $(CROSSINGS); do \
		echo "== crossing $$corner"; \
		$(SIGNOFF) sim tools/crossings.toml $$benches --corner $$corner --samples 0 -j 4 \
			--out build/crossings/$$corner || status=1; \
	done; \
	exit $$status

# gain error against the level of XA at the fast, hot corner, outside CI
xa-sweep: deps netlists
	$(SIGNOFF) sim tools/xa_sweep.toml xa_sweep --corner ff_3v6_125 --out build/xa_sweep
	@grep -E '^(shift|xa_mv|t1_margin_mv|sink_margin_mv|error_pct) =' \
		build/xa_sweep/spec/xa_sweep/ff_3v6_125/run.log | paste - - - - -

# the project's own LU.b, wide-line spacing and NW.b1 on the drawn blocks
rules: deps layout
	@for cell in $(DRAWN); do $(PYTHON) layout/rules.py build/gds/$$cell.gds $$cell || exit 1; done

# datasheet plots and row table from a finished signoff run
# The model's lines and the responses at gains 20, 100 and 200 are required.
# A folder made by signoff sim has no report.json, so name its command, e.g.
# DATASHEET_FLAGS='--command "signoff sim signoff/bitshuntamp.toml noise"'.
DATASHEET_RUN ?= build/signoff/bitshuntamp
DATASHEET_FLAGS ?= --model yes --gains yes --table doc/datasheet.md

datasheet: deps
	$(PYTHON) tools/datasheet.py --run $(DATASHEET_RUN) --out doc $(DATASHEET_FLAGS)
