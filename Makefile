PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/venfracsynth.toml
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists cosim build test signoff check loop loop-whole blocks osc duty pfd_pump dtc plots clean

all: build

# python packages the benches and tests import
build/setup.stamp: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

# leaf netlists
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem gave no subckt for $*"; cat build/xschem/$*.log; rm -f $@; exit 1; }

netlists: $(NETLISTS)

# accumulator for d_cosim (simulation="ivlng")
COSIM_SOURCES := rtl/accumulator.sv rtl/accumulator_cosim.sv

cosim: build/cosim/accumulator.vvp build/cosim/settle.vvp

build/cosim/accumulator.vvp: $(COSIM_SOURCES)
	@mkdir -p build/cosim
	iverilog -g2012 -Wall -s accumulator_cosim -o $@ $(COSIM_SOURCES)

# accumulator with the behavioural dividers of the loop's settling run
build/cosim/settle.vvp: rtl/accumulator.sv spice/behavioural/divider_count.sv
	@mkdir -p build/cosim
	iverilog -g2012 -Wall -s settle_cosim -o $@ $^

build: build/setup.stamp netlists cosim

test: build
	$(PYTHON) -m unittest discover -s tests -t . -v

signoff: build
	signoff run $(CONFIG)

check: test signoff
	@echo "signoff/pending:"; cat signoff/pending

loop: build
	signoff sim $(CONFIG) loop --corner $(CORNER)

osc duty pfd_pump dtc: build
	signoff sim $(CONFIG) $@ --corner $(CORNER)

blocks: build
	for bench in osc duty pfd_pump dtc; do signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done

# the whole transistor deck until it settles, 44 to 51 minutes of CPU at tt in the runs so far
loop-whole: build
	signoff sim $(CONFIG) loop_whole --corner $(CORNER)

# plots from the last runs of signoff sim at tt (make osc and make loop-whole)
SIM := build/signoff/venfracsynth.sim
plots:
	$(PYTHON) doc/plots/tuning.py $(SIM).osc/spec/osc/tt/tuning.csv tt
	$(PYTHON) doc/plots/lock.py $(SIM).loop_whole/spec/loop_whole/tt/lock_transient.csv "whole transistor deck, tt"

clean:
	rm -rf build
