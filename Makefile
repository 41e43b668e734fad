# irsmith: the main job and the tests.
#   make        characterise the default cells (nominal and training
#               points), fit, validate (held-out and dVth pair-corner runs:
#               out/verdicts.json), write the predicted Liberty of the
#               nominal point and merge it (out/lib/)
#   make test   everything CI runs: unit and integration tests, the main job,
#               every sign-off gate, the planted faults, then UNMET.md
JOBS    ?= $(shell nproc)
OUT     ?= out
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

.PHONY: all build characterise fit validate lib test unit signoff faults unmet clean samples coverage bench

all: lib

build:
	cargo build --release --locked

characterise: build
	$(RUN) characterise --set nominal -j $(JOBS)
	$(RUN) characterise --set train -j $(JOBS)

fit: characterise
	$(RUN) fit

# The held-out and pair-corner runs and the verdict of every entry; predict
# leaves out the entries whose verdict misses.
validate: fit
	$(RUN) validate -j $(JOBS)

lib: validate
	rm -rf $(OUT)/lib $(VARIANT_DIR)
	$(RUN) predict
	$(RUN) merge -o $(MERGED) $(addprefix $(OUT)/lib/,$(addsuffix .lib,$(CELLS)))
	$(RUN) predict $(VARIANT_ARGS)
	$(RUN) merge -o $(VARIANT_LIB) --name irsmith_tt_025C_1v80_$(VARIANT) $(addprefix $(VARIANT_DIR)/,$(addsuffix .lib,$(CELLS)))
	$(RUN) coverage -j $(JOBS)

# Copy this run's merged libraries and compass into the committed samples/
# and reports/coverage.md (the `samples` and `coverage` gates compare them
# with every later run).
samples: lib
	mkdir -p samples
	for f in $(MERGED) $(VARIANT_LIB); do \
	  { echo "/* samples/: $$(basename $$f) as \`make\` wrote it on $$(date -u +%F) with $$(ngspice -v 2>/dev/null | grep -m1 -o 'ngspice-[0-9]*') (irsmith predict, merge; \`make samples\` copied it here). */"; cat $$f; } > samples/$$(basename $$f); \
	done
	cp $(OUT)/reports/coverage.md reports/coverage.md

coverage: lib
	cp $(OUT)/reports/coverage.md reports/coverage.md

unit: build
	cargo test --release --locked -- --test-threads=$(JOBS)

signoff: lib
	$(RUN) check all -j $(JOBS)

faults: lib
	JOBS=$(JOBS) OUT=$(abspath $(OUT)) CACHE=$(abspath $(CACHE)) bash tests/faults/run.sh

unmet:
	@echo "==== UNMET.md (unmet figures and what is not built yet)"
	@cat UNMET.md

# Every step runs even when an earlier one fails, so the log shows them
# all; the target fails if any did.
test: build
	@st=0; \
	$(MAKE) --no-print-directory unit || st=1; \
	$(MAKE) --no-print-directory signoff || st=1; \
	$(MAKE) --no-print-directory faults || st=1; \
	$(MAKE) --no-print-directory unmet; \
	exit $$st

clean:
	rm -rf $(OUT)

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
