# ------------------------------------------------------------------------------
# Makefile    Orivane simulation, tests and sign-off
# ------------------------------------------------------------------------------

CONFIG  := signoff/orivane.toml
CORE    := signoff/core.toml
BENCHES := sp noise power powerdown headroom wake startup trim
CORNER  ?= tt
PYTHON  ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all sim test measure-test layout picture signoff lock clean

all: sim

# typical-corner results, one bench at a time
sim: layout
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

measure-test:
	tclsh tests/measure.test

# The script takes about a second, so it runs every time and a patched copy
# never keeps a stale GDS.
layout:
	$(PYTHON) layout/core.py

picture: layout
	$(PYTHON) layout/picture.py

signoff: layout
	signoff run $(CORE)
	signoff run $(CONFIG)

test: measure-test signoff

lock:
	signoff lock

clean:
	rm -rf build
