# rudiv: simulate, test and sign off

SHELL := /bin/bash
CONFIG := signoff/rudiv.toml
JOBS ?= 2

# every [[bench]] of the configuration, in its order
BENCHES := $(shell awk '/^\[\[/ {bench = ($$0 == "[[bench]]")} bench && $$1 == "name" {gsub(/"/, "", $$3); print $$3}' $(CONFIG))
BENCH_PATTERN := $(subst $(eval) ,|,$(strip $(BENCHES)))

# a run that printed its figures, as signoff sim lists them
FIGURES := [a-z_][a-z0-9_]*=[^,]*(, [a-z_][a-z0-9_]*=[^,]*)*( and [0-9]+ more)?

.PHONY: all sim test tcl-test signoff pending crossings clean

all: sim

# Every bench at the typical corner, no mismatch. signoff sim exits 1 both
# for a missed row and for a failed run, so the log is read to tell them
# apart: a run that failed has no figure list, and its rows are not measured.
sim:
	@mkdir -p build
	@status=0; \
	set -o pipefail; \
	signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0 -j $(JOBS) | tee build/sim.log || status=$$?; \
	if [ $$status -gt 1 ]; then \
		echo "make sim: signoff sim stopped with exit code $$status"; exit 1; \
	fi; \
	failed=$$(grep -E '^($(BENCH_PATTERN)) tt[^:]*: ' build/sim.log | grep -vE ': $(FIGURES)$$'; \
		grep -E '^row [^,]+, not measured' build/sim.log); \
	for bench in $(BENCHES); do \
		grep -qE "^$$bench tt[^:]*: " build/sim.log || failed="$$failed"$$'\n'"$$bench printed nothing"; \
	done; \
	if [ -n "$$failed" ]; then \
		echo "make sim: a simulation failed:"; echo "$$failed" | sed '/^$$/d'; exit 1; \
	fi; \
	if [ $$status -eq 1 ]; then \
		echo "make sim: every simulation ran; the rows marked missed are open"; \
	fi

test: tcl-test signoff pending

tcl-test:
	tclsh tests/all.tcl

signoff:
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
