# ---------------------------------------------------------------------------
# rtl.mk : build and synthesis targets of the sequencer
# ---------------------------------------------------------------------------
RTL_DIR   := rtl
RTL_BUILD := build/rtl
RTL_SRC   := $(RTL_DIR)/hawca_seq.sv
PYTHON    ?= python3

.PHONY: rtl synth

rtl: $(RTL_BUILD)/hawca_seq_cosim.vvp

synth: $(RTL_BUILD)/sequencer_gates.spice

# Icarus build for d_cosim
$(RTL_BUILD)/hawca_seq_cosim.vvp: $(RTL_DIR)/hawca_seq_cosim.sv $(RTL_SRC)
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -Wall -s hawca_seq_cosim -o $@ $^

# Synthesis to kit cells
$(RTL_BUILD)/hawca_seq_syn.v: $(RTL_DIR)/synth.tcl $(RTL_SRC)
	mkdir -p $(RTL_BUILD)
	TMPDIR=/tmp yosys -q -l $(RTL_BUILD)/synth.log -c $(RTL_DIR)/synth.tcl

# Transistor netlist from the kit cells
$(RTL_BUILD)/sequencer_gates.spice: $(RTL_DIR)/netlist.py $(RTL_BUILD)/hawca_seq_syn.v
	$(PYTHON) $(RTL_DIR)/netlist.py $(RTL_BUILD)/hawca_seq_syn.v $@
