PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := inbuf ppf vga outbuf bias
LVS_NETLISTS := $(CELLS:%=build/netlist/%.spice)
SIM_NETLISTS := $(patsubst %,build/sim/%.spice,$(filter-out vga,$(CELLS)))

.PHONY: all setup netlists layouts table test test-trim test-vga signoff check clean

all: netlists layouts build/decoder/decoder.spice

setup:
	tools/setup.sh

include mk/decoder.mk

# SCHEMATIC NETLISTS
netlists: $(LVS_NETLISTS) $(SIM_NETLISTS)

build/netlist/%.spice: cells/%.sch cells/coil.sym
	mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' \
		-o build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1
	grep -q '^\.subckt $* ' $@

# Simulated netlists carry the estimated wire loads; the LVS netlists do not.
build/sim/%.spice: build/netlist/%.spice cells/%_wires.spice
	mkdir -p build/sim
	{ ! grep -q ' coil ' $< || echo '.include spice/coil.spice'; \
	  sed '/^\.ends/i .include cells/$*_wires.spice' $<; } > $@

# VGA NETLIST
# The slices are vga_unit instances. The VGA is drawn, so its wire loads come from extraction.
build/netlist/vga.spice: cells/vga_unit.sch cells/vga_unit.sym

# LAYOUTS
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layouts: build/gds/vga.gds

# Magic leaves the resistors' EXTBlock and nSD marks out; the script adds them to the GDS.
build/gds/vga.gds: layout/vga.tcl layout/resistor_marks.py
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vga.tcl < /dev/null > build/gds/vga.log 2>&1
	$(PYTHON_EXE) layout/resistor_marks.py $@

# MAIN JOB
table: setup all
	signoff sim signoff/picvex.toml rotate --corner tt

# TESTS
test-trim:
	tclsh tests/cases/trim/run.tcl

test-vga:
	tclsh tests/cases/vga/run.tcl

test: test-decoder test-trim test-vga

signoff: all
	signoff run signoff/picvex.toml

check: setup test signoff

clean:
	rm -rf build
