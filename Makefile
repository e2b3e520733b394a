# Giasr build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3
export TMPDIR := /tmp

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists rtl layout layout-plot test typical clean dips crossings flow logic

all: netlists rtl layout

# netlist each leaf with its top as a subcircuit
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath build/xschem) -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# synthesise the sequencer onto sky130_fd_sc_hd and write its gates as SPICE
rtl: build/refresh_seq/refresh_seq.spice

build/refresh_seq/refresh_seq.v: rtl/refresh_seq.sv scripts/synth_seq.tcl
	@mkdir -p build/refresh_seq
	yosys -q -l build/refresh_seq/yosys.log -c scripts/synth_seq.tcl

build/refresh_seq/refresh_seq.spice: build/refresh_seq/refresh_seq.v scripts/gates_to_spice.py
	$(PYTHON) scripts/gates_to_spice.py $< $@

# draw the bandgap core and write its GDS
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

layout: build/layout/bgr_core.gds

build/layout/bgr_core.gds: layout/bgr_core.tcl
	@mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/bgr_core.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/bgr_core.tcl) > magic.log 2>&1 < /dev/null
	@grep -q "^bgr_core written" build/layout/magic.log || { tail -20 build/layout/magic.log; echo "magic wrote no layout for bgr_core"; exit 1; }

# picture of the drawn core, with the klayout module of $(PYTHON_EXE)
layout-plot: build/layout/bgr_core.gds scripts/plot_layout.py
	@mkdir -p doc/plots
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/bgr_core.gds doc/plots/bgr_core_layout.png --cell bgr_core --width 800

clean:
	rm -rf build

# tests of the project's own scripts and of the sequencer in Icarus
test: rtl
	$(PYTHON) -m pytest -q tests

# whole circuit at typical through one refresh period
typical: all
	signoff sim signoff/giasr.toml refresh_period --corner tt

# whole circuit through supply dips at tt, ss and ff, recorded in doc/dips.rst
dips: all
	$(PYTHON) scripts/dips.py

# each block's shortest bench at the crossings of the ranges, recorded in doc/crossings.rst
crossings: all
	$(PYTHON) scripts/crossings.py

# sequencer through the stock OpenROAD flow at the slow and fast corners, in build/flow
flow:
	$(PYTHON) scripts/flow.py

# sequencer checks around the behavioural model and the reset test, in Icarus
logic: rtl
	$(PYTHON) scripts/logic.py
