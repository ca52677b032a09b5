# moucam encoder flow settings

export DESIGN_NAME = moucam_encoder
export DESIGN_NICKNAME = moucam_encoder
export PLATFORM = ihp-sg13g2

# place the project's own gate netlist
# The flow's synthesis is skipped, so the routed encoder is the netlist that the macro
# and the logic testbench simulate, with its kit clock gate (a don't-use cell in the platform).
export SYNTH_NETLIST_FILES = $(MOUCAM_ROOT)/build/moucam_encoder_gates.v
export SDC_FILE = $(MOUCAM_ROOT)/flow/encoder/constraint.sdc

# time and repair at both library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# small die
# The platform's grid needs a core about 60 um wide for its TopMetal2 straps and ring, so the
# 933 um2 of cells sit at about 17% in a 75 um core.
export DIE_AREA = 0 0 110 110
export CORE_AREA = 17.5 17.5 92.5 92.5
export PLACE_DENSITY = 0.6

# clock tree within the kit's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid
export MAKE_TRACKS = $(MOUCAM_ROOT)/flow/encoder/make_tracks.tcl
export FASTROUTE_TCL = $(MOUCAM_ROOT)/flow/encoder/fastroute.tcl

# filler without decap cells
# The platform's decap fillers, placed before detailed routing, leave DRC errors.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 0
