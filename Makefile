# ----------------------------------------------------------------------------
# Makefile    build, test and sign off figmar
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

GENERATED := netlist/slice.spice netlist/bit.spice netlist/figmar.spice \
             benches/macro.sp benches/macro_screen.sp benches/access.sp \
             benches/leakage.sp benches/power_up.sp

.PHONY: all netlists macro test signoff check pending clean crossings

all: netlists

# ----------------------------------------------------------------------------
# Generated netlists and decks
# ----------------------------------------------------------------------------

netlists: $(GENERATED)

netlist/slice.spice netlist/bit.spice netlist/figmar.spice &: tools/levels.py
	$(PYTHON) tools/levels.py

benches/macro.sp benches/macro_screen.sp benches/access.sp benches/leakage.sp \
benches/power_up.sp &: tools/macro_deck.py
	$(PYTHON) tools/macro_deck.py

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

macro: netlists
	$(SIGNOFF) sim signoff/figmar.toml macro --corner tt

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
# Tests and sign-off
# ----------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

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
