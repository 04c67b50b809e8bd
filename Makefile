# ------------------------------------------------------------------------------
# Makefile    Orivane simulation, tests and sign-off
# ------------------------------------------------------------------------------

CONFIG  := signoff/orivane.toml
BENCHES := sp noise power powerdown headroom wake startup trim
CORNER  ?= tt

.PHONY: all sim test measure-test signoff lock clean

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

lock:
	signoff lock

clean:
	rm -rf build
