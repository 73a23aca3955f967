# aldwake test logic on sky130hd
export ALDWAKE_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
export ALDWAKE_ROOT := $(patsubst %/,%,$(dir $(ALDWAKE_FLOW)))

export DESIGN_NAME = aldwake_testmode
export DESIGN_NICKNAME = aldwake_testmode
export PLATFORM = sky130hd

export VERILOG_FILES = $(ALDWAKE_ROOT)/rtl/aldwake_testmode.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ALDWAKE_FLOW)/aldwake_testmode.sdc

# Floorplan
# The core spans three power straps each way, for about 30% utilisation.
export DIE_AREA = 0 0 90 90
export CORE_AREA = 5 5 85 85

# Corners
export LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2
