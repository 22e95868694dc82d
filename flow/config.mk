# The self-test sequencer (rtl/seq.sv) through the kit's stock OpenROAD-flow-scripts flow, platform
# ihp-sg13g2. Read by $FLOW_HOME/Makefile as DESIGN_CONFIG; run by flow/seq_flow.py, which gives
# WORK_HOME (a folder outside the sources) and NUM_CORES. Notes on the platform's traps: `signoff help
# closing`, section ihp-sg13g2.
PDK_ROOT ?= /opt/pdk
FLOW_SRC := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT  := $(abspath $(FLOW_SRC)/..)

export DESIGN_NAME = seq
export PLATFORM    = ihp-sg13g2

# The RTL itself, through Yosys's read_slang (the project's own synthesis, rtl/synth.ys, reads it the
# same way). The flow's default reader, read_verilog -sv, stops at the casts in seq.sv's function
# next_free (a syntax error reported at its line 82).
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT)/rtl/seq.sv
export SDC_FILE      = $(FLOW_SRC)/seq.sdc

# The kit's Liberty (revision 0.1.4; the platform's own copies are 0.1.3). Synthesis maps on typical;
# placement, tree and routing repair at slow and fast together.
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast
# Hold is repaired to 0.1 ns of margin so that the 5% derate that the script's own timing applies
# (and the flow's doesn't) still leaves it positive; setup has about 19 ns to spare at 8 MHz.
export HOLD_SLACK_MARGIN = 0.1

# Floorplan: about 2,800 um2 of cells once the flow has buffered ports and fanouts; the platform's
# power ring wants a core of 100 um or more and 20 um of die around it, so the core is 100 um square
# in a 140 um die (29% used).
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
# Spread the cells over the core (the platform's 0.65 packs them in its middle): at 0.4 one run's
# detailed route took 36 s against 117 s, which spent a minute on one stubborn short.
export PLACE_DENSITY = 0.4

# Clock tree: Liberty's fanout limit of 8 binds the tree too, so at most 8 sinks a leaf cluster, and
# buffers on the root's way every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing tracks on the cells' grid (0.48 um across, 0.42 um up) on Metal1 to Metal5, where the
# platform's miss it, and a global-route layer adjustment of 0.3 (the platform's is 0.05): with both,
# the global-route step (pin access, mostly) took 15 s against 61 s, and the whole flow 2.5
# processor-minutes against 5.7 (one run each, before PLACE_DENSITY was set). The flow takes each as
# a Tcl file: make writes them into the work folder from the text below, and again only when the
# text changes.
define SEQ_TRACKS_TCL
make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
endef
define SEQ_FASTROUTE_TCL
set_global_routing_layer_adjustment $$::env(MIN_ROUTING_LAYER)-$$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $$::env(MIN_ROUTING_LAYER)-$$::env(MAX_ROUTING_LAYER)
endef
SEQ_HOOKS := $(abspath $(or $(WORK_HOME),.))
$(shell mkdir -p $(SEQ_HOOKS))
ifneq ($(file <$(SEQ_HOOKS)/seq_tracks.tcl),$(SEQ_TRACKS_TCL))
  $(file >$(SEQ_HOOKS)/seq_tracks.tcl,$(SEQ_TRACKS_TCL))
endif
ifneq ($(file <$(SEQ_HOOKS)/seq_fastroute.tcl),$(SEQ_FASTROUTE_TCL))
  $(file >$(SEQ_HOOKS)/seq_fastroute.tcl,$(SEQ_FASTROUTE_TCL))
endif
export MAKE_TRACKS   = $(SEQ_HOOKS)/seq_tracks.tcl
export FASTROUTE_TCL = $(SEQ_HOOKS)/seq_fastroute.tcl

# Fill cells alone: the platform's list adds decap cells, which `signoff help closing` rules out for
# ihp-sg13g2 (the kit's DRC was not run on this layout).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The detailed router's one seed, fixed.
export OR_SEED = 1
