export DESIGN_NAME = humtri_cal
export DESIGN_NICKNAME = humtri_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../../rtl/humtri_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
# SDC_FILE is unset by the clock tree step, where post_cts.tcl reads the SDC again.
export HUMTRI_SDC = $(SDC_FILE)

# The platform would hand ABC the first period in the SDC. clk's is the one that binds.
export ABC_CLOCK_PERIOD_IN_PS = 1000

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
# The power ring takes 16.5 um outside the core.
export DIE_AREA = 0 0 230 230
export CORE_AREA = 20 20 210 210
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(DESIGN_DIR)/tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl

# REPAIR
export SETUP_SLACK_MARGIN = 0.02
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# ROUTING
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Decap cells break M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
