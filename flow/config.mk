# Pitra sequencer for the stock flow

export DESIGN_NAME = pitra_sequencer
export DESIGN_NICKNAME = pitra_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PITRA_ROOT)/rtl/pitra_sequencer.sv
export SDC_FILE = $(PITRA_ROOT)/flow/pitra_sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair and time both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The core is 110 um a side because the platform's power ring does not fit a smaller one.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.3

# Clock tree
# The cells' fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decaps, which break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
