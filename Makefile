# ----------------------------------------------------------------------------
# Makefile    build, test and sign off figmar
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV    := build/venv

GENERATED := netlist/slice.spice netlist/bit.spice netlist/figmar.spice \
             benches/macro_body.spice benches/macro_preset.spice \
             benches/macro.sp benches/macro_screen.sp benches/access.sp \
             benches/leakage.sp benches/power_up.sp benches/march.sp \
             benches/pin_timing.sp

IVERILOG ?= iverilog
COSIM    := build/cosim/march.vvp

.PHONY: all setup netlists macro test signoff check pending clean crossings

all: netlists

# ----------------------------------------------------------------------------
# Generated netlists and decks
# ----------------------------------------------------------------------------

netlists: $(GENERATED) $(COSIM)

netlist/slice.spice netlist/bit.spice netlist/figmar.spice &: tools/levels.py
	$(PYTHON) tools/levels.py

benches/macro_body.spice benches/macro_preset.spice \
benches/macro.sp benches/macro_screen.sp benches/access.sp benches/leakage.sp \
benches/power_up.sp benches/march.sp benches/pin_timing.sp &: tools/macro_deck.py
	$(PYTHON) tools/macro_deck.py

# The march deck runs the controller in Icarus through d_cosim, from this
# compiled image, which is never committed.
$(COSIM): rtl/march_cosim.sv rtl/march_c.sv
	mkdir -p build/cosim
	$(IVERILOG) -g2012 -o $@ rtl/march_cosim.sv rtl/march_c.sv

# ----------------------------------------------------------------------------
# Drawn slice and bitcell
# ----------------------------------------------------------------------------

MAGIC   ?= magic
KLAYOUT ?= klayout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT  := build/gds/bitcell.gds build/gds/slice.gds

.PHONY: layout plot

layout: $(LAYOUT)

# signoff/slice.toml reads the drawn GDS.
signoff: layout

$(LAYOUT) &: layout/slice.tcl
	mkdir -p build/gds
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/slice.tcl < /dev/null

plot: doc/slice_layout.png

doc/slice_layout.png: build/gds/slice.gds layout/plot.py
	$(KLAYOUT) -zz -r layout/plot.py -rd gds=build/gds/slice.gds -rd png=$@

# ----------------------------------------------------------------------------
# Main job: the whole macro at typical
# ----------------------------------------------------------------------------
# The four parts of the macro bench at tt, 1.2 V, 27 C, one core each, about
# MACRO_MINUTES of wall time on four free cores. A line is printed as each
# part ends. Logs and decks in build/macro.

MACRO_MINUTES := 20

macro: netlists layout
	@mkdir -p build/macro
	@echo "make macro: 4 runs of the macro bench at tt, 1.2 V, 27 C (parts 0 to 3), about $(MACRO_MINUTES) min on 4 cores"
	@for part in 0 1 2 3; do \
	    ( $(SIGNOFF) sim signoff/figmar.toml macro --corner tt --at part=$$part \
	          --at vdd=1.2 --at temp=27 -j 1 --out build/macro/part$$part \
	          > build/macro/part$$part.log 2>&1; \
	      echo $$? > build/macro/part$$part.status; \
	      echo "make macro: part $$part ended: $$(grep -h '^macro tt' build/macro/part$$part.log || echo 'no figures, see build/macro/part'$$part'.log')" ) & \
	done; wait
	@status=0; for part in 0 1 2 3; do \
	    [ "$$(cat build/macro/part$$part.status)" = 0 ] || status=1; \
	done; exit $$status

# ----------------------------------------------------------------------------
# Crossings of the supply and temperature ranges, outside CI
# ----------------------------------------------------------------------------
# Every process at both supply ends and both temperature ends, which holds
# every crossing that the ranges allow, then a second seed set for the cell
# benches. Logs in build/crossings, tables typed out into
# doc/crossings_tables.rst, which doc/crossings.rst includes.

CROSSING_BENCHES := rsnm wm split leakage column droop

crossings: netlists layout
	@mkdir -p build/crossings
	@status=0; \
	$(SIGNOFF) sim tools/crossings.toml $(CROSSING_BENCHES) --corner ss,ff,sf,fs \
	    --at vdd=1.08,1.32 --at temp=0,100 --out build/crossings/main \
	    > build/crossings/main.log 2>&1 || status=1; \
	cat build/crossings/main.log; \
	$(SIGNOFF) sim tools/crossings.toml rsnm wm --corner ss,ff,sf,fs \
	    --at vdd=1.08,1.32 --at temp=0,100 --seed 2 --out build/crossings/seed2 \
	    > build/crossings/seed2.log 2>&1 || status=1; \
	cat build/crossings/seed2.log; \
	if $(PYTHON) tools/crossings_table.py build/crossings > build/crossings/tables.rst; \
	then cp build/crossings/tables.rst doc/crossings_tables.rst; else status=1; fi; \
	exit $$status

# ----------------------------------------------------------------------------
# Model against transistors over supply, outside CI
# ----------------------------------------------------------------------------
# The model bench at tt prints its access and failure curves from 0.9 to
# 1.32 V, and the access deck runs the whole macro at a few of those
# supplies. model/curves.py joins both into build/model_curves/curves.csv.

MODEL_SUPPLIES := 0.9,1.08,1.2,1.32
MODEL_CORES    ?= 2

.PHONY: model_curves

model_curves: netlists layout
	@mkdir -p build/model_curves
	@status=0; \
	$(SIGNOFF) sim signoff/figmar.toml model -j $(MODEL_CORES) --corner tt --out build/model_curves/model \
	    > build/model_curves/model.log 2>&1 || status=1; \
	cat build/model_curves/model.log; \
	$(SIGNOFF) sim signoff/figmar.toml access -j $(MODEL_CORES) --corner tt --at vdd=$(MODEL_SUPPLIES) --at temp=27 \
	    --out build/model_curves/access > build/model_curves/access.log 2>&1 || status=1; \
	cat build/model_curves/access.log; \
	$(PYTHON) -m model.curves build/model_curves > build/model_curves/curves.csv || status=1; \
	cat build/model_curves/curves.csv; \
	exit $$status

# ----------------------------------------------------------------------------
# Datasheet curves, outside CI
# ----------------------------------------------------------------------------
# The butterfly and the split come from runs of their own in build/datasheet,
# the supply curves from make model_curves. matplotlib is installed in a
# venv of its own, because nothing else needs it.

PLOT_PYTHON := build/plot_venv/bin/python

.PHONY: curves

$(PLOT_PYTHON):
	$(PYTHON) -m venv --system-site-packages build/plot_venv
	$(PLOT_PYTHON) -m pip install -q matplotlib

curves: netlists layout $(PLOT_PYTHON)
	$(SIGNOFF) sim signoff/figmar.toml rsnm --corner ff --at vdd=1.08 --samples 0 \
	    --out build/datasheet/rsnm
	$(SIGNOFF) sim signoff/figmar.toml split --corner ss --at temp=0 \
	    --out build/datasheet/split
	$(PLOT_PYTHON) tools/plots.py

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

setup:
	bash tools/setup.sh

$(VENV)/bin/pytest:
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install -q pytest

test: netlists $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -q tests

signoff: netlists
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check: netlists test signoff pending

clean:
	rm -rf build
