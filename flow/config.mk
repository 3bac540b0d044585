# Plumwell sequencer on the kit's stock OpenROAD flow (sky130hd)
FLOW_SOURCES := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_SOURCES)..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = plumwell_sequencer
export DESIGN_NICKNAME = plumwell_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/plumwell_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SOURCES)plumwell_sequencer.sdc
export SEQUENCER_SDC = $(FLOW_SOURCES)plumwell_sequencer.sdc
export POST_GLOBAL_ROUTE_TCL = $(FLOW_SOURCES)post_grt.tcl

# slow and fast corners at the ends of the 1.62 V to 1.98 V, -40 C to 105 C range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The *.spef_extractor rules give about half the wire capacitance of the *.calibre ones.
export RCX_RULES = $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.55

# The delay cells, the clock gate and the drivers are the RTL's own choice, so no step may size, move
# out or remove them, and the outputs are not buffered again behind their buf_4s.
export POST_SYNTH_TCL = $(FLOW_SOURCES)keep_cells.tcl
export PRE_CTS_TCL = $(FLOW_SOURCES)release_cells.tcl
export POST_CTS_TCL = $(FLOW_SOURCES)post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export DONT_BUFFER_PORTS = 1

# The tree is built on the CLK port's net alone. Every net behind the clock gate is part of the self-timed
# chain, and latency balancing there put 80 delay buffers into the wake-up chain.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets CLK -no_insertion_delay -dont_use_dummy_load

export HOLD_SLACK_MARGIN = 0.05
export OR_SEED = 1
export NUM_CORES = 2
