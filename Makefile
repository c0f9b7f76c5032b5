# bobgrad build and run targets

SHELL := /bin/bash
BENCH ?= frame
CORNER ?= tt_1v80_27C
CONFIG := signoff/bobgrad.toml

LEAVES := photoreceptor bias difference sample_hold comparator saliency drivers
NETLISTS := $(patsubst %,build/xschem/%.spice,$(LEAVES))
SEQUENCER := build/rtl/bobgrad_sequencer.vvp
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: all netlists rtl sequencer layout picture sim signoff unit test clean frame-mismatch crossed-corners comparator-offset

all: netlists rtl layout

netlists: $(NETLISTS)

# xschem runs started together can exit with no netlist unless undo is kept in memory
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem "$${HOME:-/tmp}/.xschem"
	xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory' \
	  -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit, see build/xschem/$*.log"; rm -f $@; exit 1; }

# the saliency netlist calls the comparator by the pin order of its symbol
build/xschem/saliency.spice: xschem/comparator.sym

rtl: $(SEQUENCER)

build/rtl/bobgrad_sequencer.vvp: rtl/bobgrad_sequencer.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# self-checking bench and reset test of the sequencer in Icarus
sequencer:
	tclsh scripts/sequencer.tcl

layout: build/layout/core.mag

# Magic keeps going after a Tcl error, so its log is checked as well as its output.
build/layout/core.mag: layout/core.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/core.tcl > magic.log 2>&1 < /dev/null
	@if grep -q "^Error\|fingers in the schematic\|does not fit" build/layout/magic.log || [ ! -s build/layout/core.gds ]; then \
	  echo "layout script failed, see build/layout/magic.log"; rm -f $@; exit 1; fi

# doc/core_layout.png is committed; this target renders it again from the drawn layout
picture: build/layout/core.mag
	$(PYTHON_EXE) layout/render.py build/layout/core.gds doc/core_layout.png

sim: all
	tclsh scripts/run_bench.tcl $(if $(OUT),-out $(OUT)) $(BENCH) $(CORNER) $(ARGS)

signoff: all
	signoff run $(CONFIG)

# long sweeps outside CI, recorded in doc/sweeps.rst
JOBS ?= 4
frame-mismatch: all
	tclsh scripts/seed_sweep.tcl -jobs $(JOBS) frame tt_1v80_27C 30

crossed-corners: all
	tclsh scripts/crossed_corners.tcl -jobs $(JOBS) $(BENCHES)

unit:
	tclsh tests/all.tcl

# 30 mismatch samples of the comparator edges at typical, about 100 CPU minutes;
# the results are recorded in doc/comparator_offset.rst
comparator-offset: all
	set -o pipefail; tclsh scripts/comparator_offset.tcl -samples 30 -jobs 2 | tee build/comparator_offset.txt

# the whole check: sign-off of every configuration, the open items, then the script tests
test: all
	signoff run signoff/core.toml
	signoff run $(CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	tclsh tests/all.tcl

clean:
	rm -rf build
