PYTHON ?= python3
SEQ_KIT = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

.PHONY: seq seq-vvp seq-cells seq-test seq-flow seq-bench

seq: seq-vvp seq-cells

seq-vvp: build/seq/seq.vvp

seq-cells: build/seq/seq_cells.spice

# d_cosim loads this through libvvp, and takes its one top module as the ports
build/seq/seq.vvp: rtl/seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s seq -o $@ $<

build/seq/seq_cells.v: rtl/seq.sv rtl/seq_synth.tcl rtl/seq_cells_map.v
	@mkdir -p $(@D)
	yosys -q -l build/seq/seq_synth.log -c rtl/seq_synth.tcl

build/seq/seq_cells.spice: build/seq/seq_cells.v rtl/seq_spice.py
	$(PYTHON) rtl/seq_spice.py $< $(SEQ_KIT)/spice/sg13g2_stdcell.spice $@

seq-test: build/seq/seq_cells.v
	tests/seq/run.sh
	tests/seq/run.sh --gates
	$(PYTHON) tests/seq/test_seq_spice.py

# place and route through the kit's stock flow, with slack and violations
seq-flow:
	bash flow/seq_flow.sh

# the sequencer around three instances of the circulator model, built with Verilator
seq-bench:
	bash tests/seq/bench.sh
	grep -q '^failures = 0$$' build/seq_bench/seq_bench.log
