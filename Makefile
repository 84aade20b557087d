# rudiv: simulate, test and sign off

SHELL := /bin/bash
CONFIG := signoff/rudiv.toml
CONFIGS := $(CONFIG) signoff/rudiv_core.toml signoff/rudiv_ivpair.toml
JOBS ?= 2

# drawn cells, each by its own Magic script
LAYOUT_CELLS := rudiv_core rudiv_ivpair
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

# every [[bench]] of the configuration, in its order
BENCHES := $(shell awk '/^\[\[/ {bench = ($$0 == "[[bench]]")} bench && $$1 == "name" {gsub(/"/, "", $$3); print $$3}' $(CONFIG))

# each block's shortest bench: bias, regulator, DAC, square-law pairs and
# core, the core's drain matching, whole channel
CROSSINGS := crossings/rudiv.toml
BLOCK_BENCHES := startup loop dac transfer drain channel
CROSSING_RUNS := ss_1v7_85 ff_1v9_m20 ff_1v7_85 tt_rc_high tt_rc_low \
	ss_cold_rc_low ff_hot_rc_high ss_cold_rc_low_trim

.PHONY: all sim staircase layout model pictures datasheet records test tcl-test signoff pending crossings clean

all: sim

# Every bench at the typical corner, no mismatch, on what the configuration
# names (the drawn cells' GDS and the compiled model). signoff sim prints
# each bench's figures and each row, and its exit status is the target's.
sim: layout model
	@mkdir -p build
	signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0 -j $(JOBS)

# The photocurrent staircase of the transfer benches, a generated include
staircase:
	tclsh tcl/staircase.tcl benches/in_staircase.inc

# Temperature and supply crossings come from the CI corners by --at, and the
# res and cap swaps from the corners of crossings/rudiv.toml. Every run is
# made and recorded even when an earlier one fails.
crossings: layout model
	@rm -rf build/crossings; mkdir -p build/crossings
	@crossing() { \
		name=$$1; shift; \
		echo "== $$name: signoff sim $(CROSSINGS) $$* --samples 0"; \
		echo "$$*" > build/crossings/$$name.args; \
		rm -rf build/signoff/rudiv-crossings.sim.*; \
		signoff sim $(CROSSINGS) "$$@" --samples 0 -j $(JOBS) | tee build/crossings/$$name.log; \
		echo "$${PIPESTATUS[0]}" > build/crossings/$$name.exit; \
		for table in build/signoff/rudiv-crossings.sim.*/spec/table.md; do \
			if [ -f "$$table" ]; then cp "$$table" build/crossings/$$name.table.md; fi; \
		done; \
	}; \
	crossing ss_1v7_85 $(BLOCK_BENCHES) ac --corner ss_cold --at temp=85; \
	crossing ff_1v9_m20 $(BLOCK_BENCHES) --corner ff_hot --at temp=-20; \
	crossing ff_1v7_85 $(BLOCK_BENCHES) --corner ff_hot --at vdd=1.7; \
	crossing tt_rc_high $(BLOCK_BENCHES) --corner tt_rc_high; \
	crossing tt_rc_low $(BLOCK_BENCHES) --corner tt_rc_low; \
	crossing ss_cold_rc_low $(BLOCK_BENCHES) --corner ss_cold_rc_low; \
	crossing ff_hot_rc_high $(BLOCK_BENCHES) --corner ff_hot_rc_high; \
	crossing ss_cold_rc_low_trim dac transfer --corner ss_cold_rc_low --at code=63 --at trim=31; \
	tclsh crossings/record.tcl build/crossings $(CROSSING_RUNS) > build/crossings/record.md; \
	status=$$?; \
	echo "make crossings: record in build/crossings/record.md"; \
	exit $$status

# Magic goes on after a script error and exits 0, so the log is read and
# the GDS must have been written.
layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	@rm -f $@
	@echo "magic $<"
	@$(MAGIC) $< </dev/null > build/gds/$*.log 2>&1; \
	if grep -E '^Error|^\[error\]' build/gds/$*.log; then \
		echo "make layout: $< stopped on an error, log in build/gds/$*.log"; rm -f $@; exit 1; \
	fi; \
	if [ ! -s $@ ]; then \
		echo "make layout: $< wrote no $@, log in build/gds/$*.log"; exit 1; \
	fi

# Verilog-A model for ngspice's OSDI
model: build/model/rudiv.osdi

build/model/rudiv.osdi: model/rudiv.va
	@mkdir -p build/model
	openvaf $< -o $@

# Layout pictures for the README, from the GDS that make layout writes
pictures: layout
	$(PYTHON_EXE) doc/layout/render.py build/gds/rudiv_core.gds doc/layout/rudiv_core.png \
		"M5/M6, bias, start-up@0,144" "M5C/M6C (BAAB)@0,113" "CHV over the cascodes@0,98" \
		"M5C/M6C (ABBA)@0,82" "amplifier M20 to M30 (right)@0,67" "M3C/M4C@0,52" "M3/M4@0,26" \
		"M1/M2 (ABBA)@0,7"
	$(PYTHON_EXE) doc/layout/render.py build/gds/rudiv_ivpair.gds doc/layout/rudiv_ivpair.png \
		"M7 in deep n-well@0,21.4" "M8@0,0"

# Typical curves of the datasheet, on the extracted core and pairs as in
# sign-off and the other blocks from their schematics
DATASHEET := build/datasheet
DATASHEET_LIB := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
DATASHEET_CELLS := cells/rudiv_bias.spice cells/rudiv_ldo.spice cells/rudiv_dac.spice \
	$(LAYOUT_CELLS:%=$(DATASHEET)/extracted/%.spice)
DATASHEET_CURVES := transfer noise response psrr powerup
DATASHEET_FILES := $(DATASHEET_CURVES:%=benches/curves/%.sp) $(DATASHEET_CURVES:%=doc/datasheet/%.gp)

datasheet: layout $(DATASHEET_FILES)
	@command -v gnuplot >/dev/null || (apt-get update -qq && apt-get install -y -qq --no-install-recommends gnuplot-nox)
	@grep -q '^\.lib tt' $(DATASHEET_LIB) || { echo "make datasheet: no tt section in $(DATASHEET_LIB)"; exit 1; }
	@rm -rf $(DATASHEET); mkdir -p $(DATASHEET) doc/datasheet
	signoff extract $(CONFIG) $(LAYOUT_CELLS) --to $(DATASHEET)/extracted --out $(DATASHEET)/extract
	@{ echo "* typical corner for the datasheet curves"; \
		echo '.lib "$(DATASHEET_LIB)" tt'; \
		echo ".option reltol=1e-4"; \
		echo ".temp 27"; \
		echo ".param vdd=1.8"; \
		echo ".param vref=1.2"; \
		for cell in $(DATASHEET_CELLS); do echo ".include \"$(CURDIR)/$$cell\""; done; \
	} > $(DATASHEET)/header.spice
	@printf '%s\n' 'set num_threads=1' 'set ngbehavior=hsa' 'set ng_nomodcheck' \
		"setcs sourcepath = ( \$$sourcepath '$(CURDIR)' )" > $(DATASHEET)/.spiceinit
	tclsh tcl/curves.tcl $(DATASHEET) $(JOBS)

# Records too long for CI, made with the model card of each corner. Every
# corner is recorded, failures too, and the target fails after the last.
RECORD_CORNERS := tt ss_cold ff_hot

records: model
	@rm -rf build/records; mkdir -p build/records
	@commit=$$(git rev-parse --short HEAD); \
	git diff --quiet HEAD -- cells layout model benches tcl || commit="$$commit-dirty"; \
	{ echo "# Records made with the model"; echo; \
		echo "Generated by make records (tcl/records.tcl), which runs the model bench at each"; \
		echo "corner (signoff sim, core and pairs extracted) and then the model alone."; echo; \
	} > build/records/records.md; \
	status=0; \
	for corner in $(RECORD_CORNERS); do \
		signoff sim $(CONFIG) model --corner $$corner | tee build/records/$$corner.model.log; \
		if ! tclsh tcl/records.tcl $$corner build/signoff/rudiv.sim.model/spec/model/$$corner \
				build/records/$$corner $$commit >> build/records/records.md 2> build/records/$$corner.err; then \
			status=1; \
			{ echo "## $$corner, commit $$commit"; echo; echo "Failed: $$(cat build/records/$$corner.err)"; echo; } >> build/records/records.md; \
		fi; \
	done; \
	cp build/records/records.md doc/records.md; \
	echo "make records: doc/records.md"; \
	if [ -s build/records/tt/transresistance.txt ]; then \
		command -v gnuplot >/dev/null || (apt-get update -qq && apt-get install -y -qq --no-install-recommends gnuplot-nox); \
		gnuplot -e "data='build/records/tt'; output='doc/datasheet/transresistance.png'; \
			footer='make records, model card of tt from commit $$commit, core and pairs extracted'" \
			doc/datasheet/transresistance.gp || status=1; \
	fi; \
	exit $$status

test: tcl-test layout model signoff pending

tcl-test:
	tclsh tests/all.tcl

# Every configuration runs, even after one fails.
signoff: layout model
	@status=0; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
