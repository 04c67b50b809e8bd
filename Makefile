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
SIGNAL_NETS := B1 E1B

.PHONY: all sim test measure-test gds layout picture model signoff wiring crossings sequencing transmit compression band plots results lock clean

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

# Magic's netlist with its MOS fingers joined and its floating resistor
# bodies folded into the nets around them, which the configurations
# simulate. Fingers on the signal nets stay as drawn, which keeps sp and
# noise equal to the raw netlist's.
layout: gds
	signoff extract layout/extract.toml core
	tclsh scripts/merge_fingers.tcl build/extracted/core.spice build/extracted/core_merged.spice $(SIGNAL_NETS)
	tclsh scripts/floating_nets.tcl build/extracted/core_merged.spice build/extracted/core_sim.spice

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

# outside CI, three cores unless CROSSINGS_CORES says otherwise;
# doc/crossings.rst and doc/sequencing.rst
crossings:
	tclsh scripts/crossings.tcl crossings

sequencing:
	tclsh scripts/crossings.tcl sequencing

# sp and noise at tt and fast_hot, and the noise figure of tt and ss at
# 125 C and 2.375 V from the crossing configuration, with the layout
# script's estimate of the RF connections' series resistance put into the
# extracted core, at typical cuts (core_series) and at maximum cuts
# (core_series_max); about a minute; README section 3.2. The 125 C row
# nf_28g_hot is open in signoff/pending, so its miss alone does not stop
# the target, but a run that prints no figure does.
wiring: layout
	for cuts in "" _max; do \
		tclsh scripts/series_netlist.tcl circuit/core.sp build/gds/core_wiring$$cuts.tsv \
			build/extracted/core_sim.spice build/extracted/core_series$$cuts.spice || exit 1; \
		signoff sim -j 3 --out build/wiring$$cuts $(CONFIG) sp noise --corner tt,fast_hot \
			-D core_netlist=build/extracted/core_series$$cuts.spice || exit 1; \
		signoff sim -j 2 --out build/wiring$$cuts/hot benches/crossings.toml noise \
			--corner tt_hot_low,ss_hot_low -D core_netlist=build/extracted/core_series$$cuts.spice \
			> build/wiring$$cuts.hot.log 2>&1; status=$$?; cat build/wiring$$cuts.hot.log; \
		for corner in tt_hot_low ss_hot_low; do \
			grep -q "^noise $$corner: nf_28g_db=" build/wiring$$cuts.hot.log || exit 1; \
		done; \
		[ $$status -eq 0 ] || grep -q "^row nf_28g_hot, missed" build/wiring$$cuts.hot.log || exit 1; \
	done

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
