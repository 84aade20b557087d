# rudiv: simulate, test and sign off

CONFIG := signoff/rudiv.toml
TT_BENCHES := channel transfer ac noise psrr power

.PHONY: all sim test tcl-test signoff pending clean

all: sim

# the channel's figures at the typical corner, no mismatch
sim:
	@for bench in $(TT_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done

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
