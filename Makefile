PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/venfracsynth.toml
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists cosim build test signoff check loop loop-whole blocks osc duty pfd_pump dtc plots clean layout extraction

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

# logic for d_cosim (simulation="ivlng")
COSIM_SOURCES := rtl/accumulator.sv rtl/accumulator_cosim.sv
FB_DOMAIN_SOURCES := rtl/accumulator.sv rtl/synchronizer.sv rtl/reset_synchronizer.sv rtl/fb_domain.sv \
  rtl/fb_domain_cosim.sv

cosim: build/cosim/accumulator.vvp build/cosim/settle.vvp build/cosim/fb_domain.vvp

build/cosim/accumulator.vvp: $(COSIM_SOURCES)
	@mkdir -p build/cosim
	iverilog -g2012 -Wall -s accumulator_cosim -o $@ $(COSIM_SOURCES)

# fb-domain logic of the whole transistor deck
build/cosim/fb_domain.vvp: $(FB_DOMAIN_SOURCES)
	@mkdir -p build/cosim
	iverilog -g2012 -Wall -s fb_domain_cosim -o $@ $(FB_DOMAIN_SOURCES)

# accumulator with the behavioural dividers of the loop's settling run
build/cosim/settle.vvp: rtl/accumulator.sv spice/behavioural/divider_count.sv
	@mkdir -p build/cosim
	iverilog -g2012 -Wall -s settle_cosim -o $@ $^

build: build/setup.stamp netlists cosim extraction

test: build
	$(PYTHON) -m unittest discover -s tests -t . -v

# every configuration, each whole. The DTC's runs are short and go at low priority beside the
# loop's, so they fill the cores that the long runs and the faults leave idle.
signoff: build
	@mkdir -p build
	nice -n 10 signoff run signoff/dtc.toml > build/signoff-dtc.log 2>&1 & dtc=$$!; \
	status=0; signoff run $(CONFIG) || status=1; \
	wait $$dtc || status=1; cat build/signoff-dtc.log; exit $$status

check: test signoff
	@echo "signoff/pending:"; cat signoff/pending

loop: build
	signoff sim $(CONFIG) loop --corner $(CORNER)

osc duty pfd_pump dtc: build
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# block benches, then the model's parameters from the model bench's first stage at the corner. signoff
# sim exits non-zero there because the stage prints none of the model's rows, so the fresh params.json
# that the stage writes only after a complete measurement decides.
PARAMS_RUN = build/signoff/params.$(CORNER)/spec/model/$(CORNER)/params.json
blocks: build
	for bench in osc duty pfd_pump dtc; do signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done
	MODEL_STAGE=params signoff sim $(CONFIG) model --corner $(CORNER) --out build/signoff/params.$(CORNER) \
	  || test -f $(PARAMS_RUN)
	@mkdir -p build/params
	cp $(PARAMS_RUN) build/params/$(CORNER).json

# model bench at the corner, then the step response against the loop bench's last step run there
RATIO ?= 15.98
.PHONY: model
model: build
	MODEL_RATIO=$(RATIO) signoff sim $(CONFIG) model --corner $(CORNER); status=$$?; \
	$(PYTHON) -m venfracsynth.model step $(SIM).loop/spec/loop/$(CORNER)/step_frequency.csv && exit $$status

# the model's channel change from 799 to 402.5 MHz and back at the corner, on the parameters that
# make blocks wrote there (or PARAMS=path), with the spur 200 us after each write
PARAMS ?= build/params/$(CORNER).json
.PHONY: channel-change
channel-change:
	$(PYTHON) -m venfracsynth.model channel $(PARAMS)

# the whole transistor deck until it settles, 44 to 51 minutes of CPU at tt in the runs so far;
# LOOP_MODE=wander runs it in lock for the settled error against the DTC code, into its own folder
LOOP_MODE ?= whole
loop-whole: build
	LOOP_MODE=$(LOOP_MODE) signoff sim $(CONFIG) loop_whole --corner $(CORNER) \
	  $(if $(filter wander,$(LOOP_MODE)),--out build/signoff/loop_wander)

# logic bench (reset test and cocotb cases) and then the flow, and synthesis to kit cells with the cell count
.PHONY: logic flow synth
logic: build/setup.stamp
	$(PYTHON) benches/logic.py
	$(PYTHON) benches/flow.py

# the logic through the kit's OpenROAD flow into build/flow, on NUM_CORES cores (default 1)
flow:
	$(PYTHON) benches/flow.py

synth:
	yosys -q -c tools/synth.tcl

# supply power at 800 MHz on the whole transistor deck, about 8 minutes of CPU at tt
.PHONY: power crossings
power: build
	signoff sim $(CONFIG) power --corner $(CORNER)

# each block's shortest bench once at the four crossings, outside signoff, one run at a time
crossings: build
	$(PYTHON) tools/crossings.py all

# drawn DTC: GDS from Magic in batch, its plot through KLayout's Python module
layout: build/layout/dtc.gds
	$${PYTHON_EXE:-$(PYTHON)} doc/plots/layout.py build/layout/dtc.gds doc/plots/layout.png

build/layout/dtc.gds: layout/dtc.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/dtc.tcl \
	  < /dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@grep '^dtc' build/layout/magic.log
	@test -s $@

# simulated netlist of the drawn DTC: Magic's extraction through signoff, parallel fingers merged.
# -D simulated= empties the configuration's extracted key, which names this very file.
extraction: build/layout/dtc.spice

build/layout/dtc.spice: build/layout/dtc.gds build/xschem/dtc.spice tools/merge_fingers.py
	rm -f $@
	signoff extract signoff/dtc.toml dtc -D simulated= --to build/layout/magic
	$(PYTHON) tools/merge_fingers.py build/layout/magic/dtc.spice $@

# plots from the last runs of signoff sim at tt (make osc and make loop-whole)
SIM := build/signoff/venfracsynth.sim
plots:
	$(PYTHON) doc/plots/tuning.py $(SIM).osc/spec/osc/tt/tuning.csv tt
	$(PYTHON) doc/plots/lock.py $(SIM).loop_whole/spec/loop_whole/tt/lock_transient.csv "whole transistor deck, tt"
	$(PYTHON) doc/plots/step.py $(SIM).loop/spec/loop/tt/step_frequency.csv "tt"

clean:
	rm -rf build

# datasheet from the last signoff run of each configuration (make signoff first)
.PHONY: datasheet
datasheet:
	$(PYTHON) tools/datasheet.py

# one reading of the duty-cycle monitor at tt, without mismatch, on a clock of DUTY percent: prints the
# measured duty, the code, the duty the code gives and the flag. The corner header is the corner test's.
DUTY ?= 47
BIST := build/bist
MONITOR_CELLS := bias monitor_bias monitor_input monitor_swap monitor_integrator monitor_dac monitor_latch monitor_timing
.PHONY: bist
bist: build/setup.stamp $(MONITOR_CELLS:%=build/xschem/%.spice)
	@mkdir -p $(BIST)
	@for cell in $(MONITOR_CELLS); do echo ".include \"$(CURDIR)/build/xschem/$$cell.spice\""; done > $(BIST)/cells.spice
	SIGNOFF_HEADER=$(CURDIR)/tests/cases/header_tt.spice SIGNOFF_NETLIST=$(CURDIR)/$(BIST)/cells.spice \
	  SIGNOFF_DIR=$(CURDIR)/$(BIST) SIGNOFF_CORNER=tt SIGNOFF_VDD=1.8 SIGNOFF_DUTY=$(DUTY) \
	  $(PYTHON) benches/monitor.py > $(BIST)/bist.log
	@grep -E '^(duty_pct|code|code_duty_pct|flag) = ' $(BIST)/bist.log
