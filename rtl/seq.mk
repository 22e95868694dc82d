# The self-test sequencer's views, all into build/seq/ (included by the Makefile; GNU make, run from
# the project's root; PDK_ROOT and PDK come from the Makefile).
#   make seq            seq.v (gate level, an output cell on each port), seq.spice (.subckt seq as the
#                       kit's cells), seq_cosim.vvp and seq_cosim.spice (d_cosim wrapper)
#   make seq_tb         the sequencer's bench in Icarus (benches/seq_tb.py: tb/seq_tb.sv around the model
#                       and the reset test tb/seq_reset.sv, each on the RTL and on seq.v), into build/seq/tb/
SEQ_DIR   := build/seq
SEQ_CELLS := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell
SEQ_LIB   := $(SEQ_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SEQ_CELLV := $(SEQ_CELLS)/verilog/sg13g2_stdcell.v $(SEQ_CELLS)/verilog/sg13g2_udp.v
SEQ_CELLSP := $(SEQ_CELLS)/spice/sg13g2_stdcell.spice
SEQ_IVFLAGS := -g2012

.PHONY: seq seq_tb
seq: $(SEQ_DIR)/seq.v $(SEQ_DIR)/seq.spice $(SEQ_DIR)/seq_cosim.vvp $(SEQ_DIR)/seq_cosim.spice

# Yosys: seq_core.v (the logic) and seq.v (with one sg13g2_buf_2 on each output); abc needs TMPDIR.
$(SEQ_DIR)/seq.v $(SEQ_DIR)/seq_core.v &: rtl/seq.sv rtl/synth.ys $(SEQ_LIB)
	@mkdir -p $(SEQ_DIR)
	ln -sf $(SEQ_LIB) $(SEQ_DIR)/stdcell_typ.lib
	TMPDIR=/tmp yosys -q -l $(SEQ_DIR)/synth.log rtl/synth.ys
	@grep -h "Chip area\|sg13g2_dfrbp\|cells$$" $(SEQ_DIR)/seq.stat

$(SEQ_DIR)/seq.spice: $(SEQ_DIR)/seq.v scripts/seq_views.py scripts/wirecap.py $(SEQ_CELLSP)
	python3 scripts/seq_views.py spice $(SEQ_CELLSP) $< $@

# The netlist less its output cells, with a timescale, compiled for d_cosim (top module seq_core).
$(SEQ_DIR)/seq_cosim.vvp: $(SEQ_DIR)/seq_core.v $(SEQ_CELLV)
	{ echo '`timescale 1ns/10ps'; cat $<; } >$(SEQ_DIR)/seq_cosim.v
	iverilog $(SEQ_IVFLAGS) -o $@ -s seq_core $(SEQ_DIR)/seq_cosim.v $(SEQ_CELLV) >$(SEQ_DIR)/seq_cosim.iverilog.log 2>&1 \
	  || (cat $(SEQ_DIR)/seq_cosim.iverilog.log; exit 1)

# Decks reach the compiled netlist through $ROOT, which signoff replaces by the project's root.
$(SEQ_DIR)/seq_cosim.spice: $(SEQ_DIR)/seq.v $(SEQ_DIR)/seq_core.v scripts/seq_views.py scripts/wirecap.py $(SEQ_LIB)
	python3 scripts/seq_views.py cosim $(SEQ_DIR)/seq.v $(SEQ_DIR)/seq_core.v '$$ROOT/$(SEQ_DIR)/seq_cosim.vvp' $(SEQ_LIB) $@

# The sequencer's bench, as signoff runs it (bench seq_tb): prints failures = N and unknown_outputs = N.
seq_tb: seq
	python3 benches/seq_tb.py
