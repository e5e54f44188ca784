PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := inbuf ppf vga outbuf bias
DRAWN := ppf vga
LVS_NETLISTS := $(CELLS:%=build/netlist/%.spice)
SIM_NETLISTS := $(filter-out $(DRAWN:%=build/sim/%.spice),$(CELLS:%=build/sim/%.spice))
LAYOUTS := $(DRAWN:%=build/gds/%.gds) build/gds/core.gds
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
CONFIGS := signoff/ppf.toml signoff/vga.toml signoff/core.toml signoff/picvex.toml

.PHONY: all setup netlists layouts pictures table crossed test test-trim test-measure test-vga signoff check clean

all: netlists layouts build/decoder/decoder.spice build/decoder/truth.txt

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
# A drawn cell is simulated from its extracted layout instead.
build/sim/%.spice: build/netlist/%.spice cells/%_wires.spice
	mkdir -p build/sim
	{ ! grep -q ' coil ' $< || echo '.include spice/coil.spice'; \
	  sed '/^\.ends/i .include cells/$*_wires.spice' $<; } > $@

# VGA NETLIST
# The slices are vga_unit instances. The VGA is drawn, so its wire loads come from extraction.
build/netlist/vga.spice: cells/vga_unit.sch cells/vga_unit.sym

# LAYOUTS
# Magic leaves the resistors' EXTBlock and nSD marks out; the script adds them to the GDS.
layouts: $(LAYOUTS)

build/gds/%.gds: layout/%.tcl layout/resistor_marks.py
	mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/gds/$*.log 2>&1
	test -s $@
	$(PYTHON_EXE) layout/resistor_marks.py $@

# The core places the filter and the VGA cell twice from their GDS, which keep their resistor
# marks, and wires them.
build/gds/core.gds: layout/core.tcl build/gds/ppf.gds build/gds/vga.gds
	mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/gds/core.log 2>&1
	test -s $@

# LAYOUT PICTURES
# The PNGs in doc/ are generated from the layouts and committed with this rule.
pictures: $(DRAWN:%=doc/%_layout.png) doc/core_layout.png

doc/%_layout.png: build/gds/%.gds tools/layout_png.py
	$(PYTHON_EXE) tools/layout_png.py $< $@

# MAIN JOB
# The nominal circuit without mismatch samples; the bench's log holds the table, which is
# printed even when a row is missed, and the target then fails with signoff's status.
table: setup all
	signoff sim signoff/picvex.toml rotate --corner tt --samples 0 --out build/table; status=$$?; \
	sed -n '/^gt_sweep/p; /^state /,/^gt_reach_high_pct/p' build/table/spec/rotate/tt/command.log; \
	exit $$status

# CROSSED CORNERS
# Each block's shortest bench at the crossings of MOS, passive and HBT corners, temperature and
# supply that the locked corners leave out, one ngspice at a time. Any run without its figures
# fails the target after the table (build/crossed/table.md) is written.
crossed: setup all
	python3 tools/crossed.py

# TESTS
test-trim:
	tclsh tests/cases/trim/run.tcl

test-measure:
	tclsh tests/cases/measure/run.tcl

test-vga:
	tclsh tests/cases/vga/run.tcl

test: test-decoder test-trim test-measure test-vga

# Every configuration runs, and a failed one fails the target at the end.
signoff: all
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: setup test signoff

clean:
	rm -rf build
