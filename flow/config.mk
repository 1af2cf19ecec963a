CONFIG_FOLDER := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

# DESIGN
export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(CONFIG_FOLDER)../rtl/sequencer.sv)
export SDC_FILE = $(CONFIG_FOLDER)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The platform's TopMetal1 straps need a core over 54 um wide, so the cells fill only a fifth of it.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.6

# CLOCK TREE
# The Liberty fanout limit of 8 binds the tree too, so leaves take at most 8 sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTE
# The fill goes in after detailed routing, over wires already drawn, so it leaves out the decap
# cells, whose Metal1 reaches into the row.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
