PDK_ROOT ?= /opt/pdk
DECODER_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
DECODER_BUILD := build/decoder

.PHONY: test-decoder

# TRUTH TABLE
# The benches that hold the phase word drive the decoder's output lines from this table.
$(DECODER_BUILD)/truth.txt: rtl/decoder.sv flow/decoder_truth.sv
	mkdir -p $(DECODER_BUILD)
	iverilog -g2012 -o $(DECODER_BUILD)/decoder_truth.vvp rtl/decoder.sv flow/decoder_truth.sv
	vvp -n $(DECODER_BUILD)/decoder_truth.vvp +out=$@.part
	test $$(grep -c '^[0-9]' $@.part) -eq 256
	mv $@.part $@

# SYNTHESIS AND SPICE NETLIST
$(DECODER_BUILD)/decoder.spice: rtl/decoder.sv flow/decoder.ys flow/line_driver.v flow/decoder_spice.tcl
	mkdir -p $(DECODER_BUILD)
	test -f $(DECODER_KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
	ln -sf $(abspath $(DECODER_KIT))/lib/sg13g2_stdcell_typ_1p20V_25C.lib $(DECODER_BUILD)/stdcell_typ.lib
	TMPDIR=/tmp yosys -q -l $(DECODER_BUILD)/yosys.log flow/decoder.ys
	tclsh flow/decoder_spice.tcl $(DECODER_BUILD)/decoder.json $(DECODER_KIT)/spice/sg13g2_stdcell.spice $@

# RTL TESTBENCH, AND THE CELL NETLIST PROVED EQUAL TO THE RTL
test-decoder: rtl/decoder.sv tests/cases/decoder_tb.sv tests/cases/decoder.expected tests/cases/decoder_gates.ys $(DECODER_BUILD)/decoder.spice
	mkdir -p $(DECODER_BUILD)
	iverilog -g2012 -o $(DECODER_BUILD)/decoder_tb.vvp rtl/decoder.sv tests/cases/decoder_tb.sv
	vvp -n $(DECODER_BUILD)/decoder_tb.vvp +table=tests/cases/decoder.expected
	TMPDIR=/tmp yosys -q -l $(DECODER_BUILD)/decoder_gates.log tests/cases/decoder_gates.ys
	grep -q 'SAT proof finished - no model found: SUCCESS' $(DECODER_BUILD)/decoder_gates.log
	@echo "decoder cells: equal to the RTL for every input (SAT proof)"
