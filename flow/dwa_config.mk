# ORFS DESIGN CONFIGURATION
# DWA_ROOT is the project root, passed in by flow/dwa_flow.sh.
export DESIGN_NAME = dwa
export DESIGN_NICKNAME = dwa
export PLATFORM = sky130hd

export VERILOG_FILES = $(DWA_ROOT)/rtl/dwa.sv
export SDC_FILE = $(DWA_ROOT)/flow/dwa.sdc

# CORNERS
DWA_LIBRARY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(DWA_LIBRARY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(DWA_LIBRARY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

# TIMING REPAIR
# The d ports drive the DAC drivers directly, so the flow must not buffer them.
export DONT_BUFFER_PORTS = 1
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
