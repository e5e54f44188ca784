PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := inbuf ppf vga outbuf bias
LVS_NETLISTS := $(CELLS:%=build/netlist/%.spice)
SIM_NETLISTS := $(CELLS:%=build/sim/%.spice)

.PHONY: all setup netlists table test test-trim test-measure signoff check clean

all: netlists build/decoder/decoder.spice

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

# MAIN JOB
# The nominal circuit without mismatch samples; the bench's log holds the table, which is
# printed even when a row is missed, and the target then fails with signoff's status.
table: setup all
	signoff sim signoff/picvex.toml rotate --corner tt --samples 0 --out build/table; status=$$?; \
	sed -n '/^gt_sweep/p; /^state /,/^gt_reach_high_pct/p' build/table/spec/rotate/tt/command.log; \
	exit $$status

# TESTS
test-trim:
	tclsh tests/cases/trim/run.tcl

test-measure:
	tclsh tests/cases/measure/run.tcl

test: test-decoder test-trim test-measure

signoff: all
	signoff run signoff/picvex.toml

check: setup test signoff

clean:
	rm -rf build
