# ------------------------------------------------------------------
# Makefile    Build rules for the segtap DLL
# ------------------------------------------------------------------

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

CELLS      := receiver bias delay_cell tap_mux tap_load replica_mux fine_stage pd div4 strobe_buffer por code_flop

# ---------------------------------------------------------------- netlists

# build/xschem holds xschem's own output (top .subckt commented out), which
# signoff reads; build/netlist holds the same with the .subckt restored, for
# decks run by hand.
XSCHEM_NETLISTS := $(CELLS:%=build/xschem/%.spice)
NETLISTS        := $(CELLS:%=build/netlist/%.spice)

CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON     ?= python3

.PHONY: all setup netlists test unit loop plots tuning-plot clean
all: netlists cosim model

# ---------------------------------------------------------------- set-up

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

netlists: $(XSCHEM_NETLISTS) $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(CURDIR)/build/xschem -N $*.spice $(CURDIR)/$<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

build/netlist/%.spice: build/xschem/%.spice
	@mkdir -p build/netlist
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*+/+/' -e 's/^\*\*\.ends/.ends/' $< > $@

-include rtl/rtl.mk
-include model/model.mk

# ---------------------------------------------------------------- benches and tests

# The closed loop at the typical corner, as sign-off runs it.
loop: setup all
	signoff sim signoff/segtap.toml loop --corner tt_1p20V_25C

unit: setup all
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/ is run whole; SIGNOFF FAIL or ERROR stops.
test: unit logic-test
	@for config in $(CONFIGS); do \
	    signoff run $$config || exit 1; \
	done

# The lock transient of a loop run (default: the last typical run of make loop).
LOOP_RUN ?= build/signoff/segtap.sim.loop/spec/loop/tt_1p20V_25C
plots:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r doc/plots/requirements.txt
	$(PYTHON) doc/plots/lock_transient.py $(LOOP_RUN)

# ---------------------------------------------------------------- tuning curves

# Cell delay against band at the three corners, from the line bench's runs
# (default: the last runs of signoff sim ... line at each corner).
LINE_RUNS ?=
tuning-plot:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r doc/plots/requirements.txt
	$(PYTHON) doc/plots/tuning_curves.py $(LINE_RUNS)

clean:
	rm -rf build
