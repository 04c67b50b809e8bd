# ------------------------------------------------------------------------------
# Makefile    Orivane simulation, tests and sign-off
# ------------------------------------------------------------------------------

CONFIG  := signoff/orivane.toml
BENCHES := sp noise power powerdown headroom wake startup trim
CORNER  ?= tt

.PHONY: all sim test measure-test signoff crossings sequencing transmit lock clean

all: sim

# typical-corner results, one bench at a time
sim:
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

measure-test:
	tclsh tests/measure.test

signoff:
	signoff run $(CONFIG)

test: measure-test signoff

# outside CI, three cores at most; doc/crossings.rst and doc/sequencing.rst
crossings:
	tclsh scripts/crossings.tcl crossings

sequencing:
	tclsh scripts/crossings.tcl sequencing

# about an hour on three cores; doc/transmit.rst
transmit:
	tclsh scripts/crossings.tcl transmit

lock:
	signoff lock

clean:
	rm -rf build
