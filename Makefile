# ------------------------------------------------------------------------------
# Makefile    Orivane simulation, tests and sign-off
# ------------------------------------------------------------------------------

CONFIG    := signoff/orivane.toml
CORE      := signoff/core.toml
BENCHES   := sp noise power powerdown headroom wake startup trim model
CORNER    ?= tt
MODEL_RUN ?= build/signoff/orivane/spec/model/$(CORNER)
PYTHON    ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
RUNS      ?= build/signoff

.PHONY: all sim test measure-test gds layout picture model signoff crossings sequencing transmit compression band plots results lock clean

export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

all: sim

# typical-corner results, one bench at a time
sim: layout model
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

measure-test:
	tclsh tests/measure.test

# The script takes about a second, so it runs every time and a patched copy
# never keeps a stale GDS.
gds:
	$(PYTHON) layout/core.py

# Magic's netlist with its MOS fingers joined, which the configurations
# simulate
layout: gds
	signoff extract layout/extract.toml core
	tclsh scripts/merge_fingers.tcl build/extracted/core.spice build/extracted/core_merged.spice

picture: layout
	$(PYTHON) layout/picture.py

model: build/model/orivane_lna.osdi

build/model/orivane_lna.osdi: model/orivane_lna.va
	mkdir -p build/model
	openvaf model/orivane_lna.va -o $@

signoff: layout model
	signoff run $(CORE)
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

# from the last sign-off runs under $(RUNS), which they do not start
plots:
	tclsh scripts/plots.tcl $(RUNS)/orivane

results:
	tclsh scripts/results_table.tcl $(RUNS)

# the model with the parameters of a corner's model run, outside CI;
# doc/model_compression.rst and doc/model_band.rst
compression: model
	tclsh scripts/model_tables.tcl compression $(MODEL_RUN)

band: model
	tclsh scripts/model_tables.tcl band $(MODEL_RUN)

lock:
	signoff lock

clean:
	rm -rf build
