# The sequencer (rtl/sequencer.sv) through the kit's stock OpenROAD flow on sg13g2_stdcell.
# Used by flow/run.sh, which sets FLOW_ROOT (the project's flow/ folder) and WORK_HOME (build/flow).
export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(FLOW_ROOT)/../rtl/sequencer.sv
export SDC_FILE      = $(FLOW_ROOT)/constraint.sdc

# Slow and fast libraries (1.08 V 125 C, 1.32 V -40 C): the flow repairs setup and hold at both,
# not at the typical library alone. Typical stays the library that synthesis maps with.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# About 60 flops and 150 gates (some 2500 um2): a 70 x 70 um core leaves the placer room, and a
# 17.5 um margin on each side holds the platform's TopMetal rings.
export DIE_AREA  = 0 0 105 105
export CORE_AREA = 17.5 17.5 87.5 87.5
export PLACE_DENSITY = 0.6

# Hold repaired with 0.1 ns to spare at the fast corner, setup with none asked beyond the derate.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.0
export TNS_END_PERCENT    = 100

# Liberty's fanout limit of 8 holds on the clock tree too: leaves of at most 8 sinks, and buffers
# along the root's run.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing tracks on the cells' grid (0.48 um in x, 0.42 um in y on Metal1 to Metal5; the platform's
# own tracks miss it), and FastRoute's layer adjustment at 0.3.
export MAKE_TRACKS   = $(FLOW_ROOT)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_ROOT)/fastroute.tcl

# Fill without decaps (decap cells placed before detailed routing left violations).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
