# mitre-strap
SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
FLOW_HOME  ?= /opt/orfs/flow
KIT        := ihp-sg13g2
PDK        := $(KIT)
export PDK_ROOT PDK FLOW_HOME

ifeq ($(wildcard $(PDK_ROOT)/$(KIT)/libs.tech),)
$(error no $(KIT) under PDK_ROOT=$(PDK_ROOT); set PDK_ROOT to the folder that holds the kit)
endif

CONFIG     := signoff/mitre_strap.toml
CELLS      := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS   := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
XSCHEMRC   := $(PDK_ROOT)/$(KIT)/libs.tech/xschem/xschemrc
BENCH      ?= conv
CORNER     ?= tt
STRAP      ?= 107000
CELL       ?= bias
JOBS       ?= 2
SAMPLES    ?= 200
SEED       ?= 7

.PHONY: env all netlists rtl layout layout-png sim cell convert signoff datasheet crossings mismatch flow test clean

all: netlists rtl layout

# netlist every leaf cell
netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist $<
	@test -s $@ || { echo "no netlist for $<"; exit 1; }
	@! grep -H "IS MISSING" $@ || { rm -f $@; exit 1; }

# compile the sequencer for ngspice's d_cosim
rtl: build/rtl/strap_ctrl.vvp

build/rtl/strap_ctrl.vvp: rtl/strap_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

# draw the sense core with the kit's PCells
layout: build/gds/sense_core.gds

build/gds/sense_core.gds: layout/sense_core.py
	@mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/$(KIT)/libs.tech/klayout klayout -zz -r $<
	@test -s $@ || { echo "no layout from $<"; exit 1; }

# the layout picture for the README, committed
layout-png: build/gds/sense_core.gds
	klayout -zz -r layout/sense_core_png.py

# one bench at one corner, through the sign-off's own runner
sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# one cell's own bench at tt, ss_cold or ff_hot: process, resistor and capacitor corner,
# temperature, VDD and VDDL, as the sign-off's corners
CORNER_tt      := tt typ 27 3.3 1.2
CORNER_ss_cold := ss wcs -40 3.0 1.08
CORNER_ff_hot  := ff bcs 105 3.6 1.32
cell: all
	@test -n "$(CORNER_$(CORNER))" || { echo "a cell bench runs at tt, ss_cold or ff_hot, not '$(CORNER)'"; exit 2; }
	@mkdir -p build/cells/$(CELL)_$(CORNER)
	cp $(PDK_ROOT)/$(KIT)/libs.tech/ngspice/.spiceinit build/cells/$(CELL)_$(CORNER)/
	echo 'set num_threads=1' >> build/cells/$(CELL)_$(CORNER)/.spiceinit
	set -- $(CORNER_$(CORNER)); printf '%s\n' "* $(CORNER)" ".lib cornerMOShv.lib mos_$$1" \
	  ".lib cornerMOSlv.lib mos_$$1" ".lib cornerRES.lib res_$$2" ".lib cornerCAP.lib cap_$$2" \
	  ".temp $$3" ".param vdd=$$4 vddl=$$5" > build/cells/$(CELL)_$(CORNER)/corner.spice
	cd build/cells/$(CELL)_$(CORNER) && ngspice -b ../../../benches/cells/$(CELL).sp

# one conversion at the typical corner
convert: all
	tclsh tools/convert.tcl $(STRAP)

# every configuration, as CI runs them
signoff: all
	signoff run signoff/mitre_strap.toml
	signoff run signoff/sense_core.toml

# doc/datasheet.md and its curves from the last `make signoff` (or CI) run and the records
datasheet: build/venv/matplotlib.stamp
	python3 tools/datasheet.py $(if $(COMMIT),--commit $(COMMIT))
	build/venv/bin/python tools/datasheet_plots.py

build/venv/matplotlib.stamp: tools/datasheet-requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install -q -r $<
	touch $@

# short benches at the crossings of the ranges, outside CI: writes doc/crossings.md
crossings: all
	tclsh tools/crossings.tcl -j $(JOBS)

# fixed-seed mismatch of thresh, reg and tdyn at three corners, outside CI: writes doc/mismatch.md
mismatch: all
	tclsh tools/mismatch.tcl --samples $(SAMPLES) --seed $(SEED) -j $(JOBS)

# the kit and flow folders, for scripts that run outside make (.ci/run)
env:
	@echo "export PDK_ROOT=$(PDK_ROOT) FLOW_HOME=$(FLOW_HOME)"

# strap_ctrl through the stock OpenROAD flow: prints its slack and violations
flow:
	tclsh tools/flow.tcl build/flow

test: all
	tclsh tests/run.tcl

clean:
	rm -rf build
