# irsmith: the main job and the tests.
#   make        the main job: characterise every cell of cells/ (nominal and
#               training points), fit, the pair fits (out/reports/pairs.*),
#               validate (held-out and dVth
#               pair-corner runs: out/verdicts.json), write the predicted
#               Liberty of the nominal point and the sample variant, merge
#               them (out/lib/, out/lib-variants/) and write the compass
#   make check  every sign-off gate and every planted fault on the main
#               job's outputs (every cell)
#   make test   what CI runs (.ci/run): unit and integration tests, then the
#               main job, every gate, the shared cases and the planted
#               faults on the CI sample
#               (SAMPLE=ci, into $(CI_OUT)): the sample's cells through
#               every set, the other cells at the nominal point only (README,
#               "The CI sample"); then UNMET.md
#   make cases  the shared cases (tests/case_*.rs) on OUT's finished run
#   make bench  the surrogate's cost per cell (README, "The CLI": bench)
SHELL   := /bin/bash
JOBS    ?= $(shell nproc)
# The cells modelled: all (every cell of cells/) or ci (the CI sample).
SAMPLE  ?= all
OUT     ?= out
CI_OUT  ?= out-ci
CACHE   ?= cache
IRSMITH := target/release/irsmith
RUN     := $(IRSMITH) --out $(OUT) --cache $(CACHE)
MERGED  := $(OUT)/lib/irsmith_tt_025C_1v80.lib
# Every cell described under cells/ (a <cell>.toml beside its netlist).
CELLS   := $(sort $(basename $(notdir $(wildcard cells/*.toml))))
# The variant point of the committed variant sample (samples/), in physical
# terms, and the folder name `predict` gives it.
VARIANT_ARGS := --dvth-p 50mV --l-n 1.05
VARIANT      := vtp50_vtn0_lp1_ln1p05_wp1_wn1
VARIANT_DIR  := $(OUT)/lib-variants/$(VARIANT)
VARIANT_LIB  := $(VARIANT_DIR)/irsmith_tt_025C_1v80_$(VARIANT).lib
# A stage's wall and CPU time (bash's `time`: the command and its children,
# the ngspice runs included), on a line the CI budget is read from.
STAGE = TIMEFORMAT="==== stage $(1): %R s wall, %U s user + %S s system CPU"; time

.PHONY: all build characterise fit pairs validate lib test unit signoff cases faults faults-on-run check unmet clean samples coverage bench

all: lib

build:
	$(call STAGE,build) cargo build --release --locked

# Every cell at the nominal point (the nominal library holds every cell);
# the sample's cells at their training designs.
characterise: build
	$(call STAGE,nominal ($(SAMPLE))) $(RUN) characterise --set nominal -j $(JOBS)
	$(call STAGE,train ($(SAMPLE))) $(RUN) characterise --set train --sample $(SAMPLE) -j $(JOBS)

fit: characterise
	$(call STAGE,fit ($(SAMPLE))) $(RUN) fit --sample $(SAMPLE)

# The one-variable-pair fits after the paper's Tables 4 and 5: the pair
# grids and their off-grid check points of the sample's pair cells (every
# cell; SAMPLE=ci: nand2_1), fitted and checked (out/reports/pairs.*).
pairs: fit
	$(call STAGE,pairs runs ($(SAMPLE))) $(RUN) characterise --set pairs --sample $(SAMPLE) -j $(JOBS) && $(RUN) characterise --set pairs-check --sample $(SAMPLE) -j $(JOBS)
	$(call STAGE,pairs fit ($(SAMPLE))) $(RUN) pairs --sample $(SAMPLE)

# The held-out and pair-corner runs and the verdict of every entry; predict
# leaves out the entries whose verdict misses.
validate: fit
	$(call STAGE,validate ($(SAMPLE))) $(RUN) validate -j $(JOBS)

# The nominal library holds every cell; the variant library the modelled
# cells (every file predict wrote there). The compass at its end reads the
# pair fits too.
lib: validate pairs
	rm -rf $(OUT)/lib $(VARIANT_DIR)
	$(RUN) predict
	$(RUN) merge -o $(MERGED) $(addprefix $(OUT)/lib/,$(addsuffix .lib,$(CELLS)))
	$(RUN) predict $(VARIANT_ARGS)
	$(RUN) merge -o $(VARIANT_LIB) --name irsmith_tt_025C_1v80_$(VARIANT) $$(find $(VARIANT_DIR) -maxdepth 1 -name '*.lib' | sort)
	$(call STAGE,coverage ($(SAMPLE))) $(RUN) coverage -j $(JOBS)

# Copy this run's merged libraries and compass into the committed samples/
# and reports/coverage.md (the `samples` and `coverage` gates compare them
# with every later run). Only from a run of every cell.
samples: lib
	@[ "$(SAMPLE)" = all ] || { echo "make samples: the samples are written by a run of every cell (SAMPLE=all)"; exit 1; }
	mkdir -p samples
	for f in $(MERGED) $(VARIANT_LIB); do \
	  { echo "/* samples/: $$(basename $$f) as \`make\` wrote it on $$(date -u +%F) with $$(ngspice -v 2>/dev/null | grep -m1 -o 'ngspice-[0-9]*') (irsmith predict, merge; \`make samples\` copied it here). */"; cat $$f; } > samples/$$(basename $$f); \
	done
	cp $(OUT)/reports/coverage.md reports/coverage.md

coverage: lib
	@[ "$(SAMPLE)" = all ] || { echo "make coverage: the committed compass is written by a run of every cell (SAMPLE=all)"; exit 1; }
	cp $(OUT)/reports/coverage.md reports/coverage.md

unit: build
	$(call STAGE,unit tests) cargo test --release --locked -- --test-threads=$(JOBS)

signoff: lib
	$(call STAGE,gates ($(SAMPLE))) $(RUN) check all -j $(JOBS)

# The shared cases (tests/case_*.rs, `test = false` in Cargo.toml): tests on
# the outputs of a finished run of OUT (after the main job, e.g. `signoff`;
# a missing output fails them). c-pairs-rerun: the pairs gate twice leaves
# reports/pairs.txt as `irsmith pairs` wrote it. c-corners: predict at four
# points near the ends of every range, against the cell decks run there
# (through CACHE) with JOBS workers. c-compass: the run's compass against
# its merged variant libraries, and the committed compass against the
# committed samples.
cases: build
	$(call STAGE,cases) env IRSMITH_CASE_OUT=$(abspath $(OUT)) IRSMITH_CASE_CACHE=$(abspath $(CACHE)) JOBS=$(JOBS) cargo test --release --locked --test case_pairs_rerun --test case_corners --test case_compass -- --test-threads=1

faults: lib
	@$(MAKE) --no-print-directory faults-on-run

# The planted faults on OUT's finished run, without making it again:
# `check` and `test` run them after `signoff`, which made it (a missing
# output fails them: tests/faults/run.sh checks its inputs first).
faults-on-run: build
	$(call STAGE,faults ($(SAMPLE))) env JOBS=$(JOBS) SAMPLE=$(SAMPLE) OUT=$(abspath $(OUT)) CACHE=$(abspath $(CACHE)) bash tests/faults/run.sh

unmet:
	@echo "==== UNMET.md (unmet figures and what is not built yet)"
	@cat UNMET.md

# Every step runs even when an earlier one fails, so the log shows them
# all; the target fails if any did.
check: build
	@st=0; \
	$(MAKE) --no-print-directory signoff || st=1; \
	$(MAKE) --no-print-directory faults-on-run || st=1; \
	exit $$st

test: build
	@st=0; \
	$(MAKE) --no-print-directory unit || st=1; \
	$(MAKE) --no-print-directory signoff SAMPLE=ci OUT=$(CI_OUT) || st=1; \
	$(MAKE) --no-print-directory cases OUT=$(CI_OUT) || st=1; \
	$(MAKE) --no-print-directory faults-on-run SAMPLE=ci OUT=$(CI_OUT) || st=1; \
	$(MAKE) --no-print-directory unmet; \
	exit $$st

clean:
	rm -rf $(OUT) $(CI_OUT)

# A benchmark, not a test (no figure is judged; `make test` does not run
# it): each cell's ngspice CPU for one full characterisation, for its
# training and validation in units of that, and predict's time for the
# sample variant against one full characterisation of the modelled cells
# (needs this OUT's model and verdicts: run `make` first). Every step runs
# fresh in a temporary cache of its own: over every cell, hours of CPU.
# BENCH_ARGS narrows it: "--sets nominal" (minutes), "--cells inv_4",
# "--corners" (tt, ss and ff model sections, a cost measurement only).
bench: build
	$(RUN) bench -j $(JOBS) $(BENCH_ARGS)
