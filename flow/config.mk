export DESIGN_NAME = tx_logic
export DESIGN_NICKNAME = mobstak
export PLATFORM = sky130hd

DESIGN_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(DESIGN_DIR)/..)
SKY130_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# SOURCES
# The Verilog frontend of Yosys cannot parse the functions of prbs_gen, so the flow reads the RTL through slang.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/rtl/,prbs_gen.sv gearbox.sv regs.sv zq_seq.sv tx_logic.sv)
export SDC_FILE = $(DESIGN_DIR)constraint.sdc

# CORNERS
# ss at 1.60 V and 100 C and ff at 1.95 V and -40 C bound the lane's ss (1.71 V) and ff (1.89 V) corners.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# The last power stripe stays clear of the pins on the die's edge.
export DIE_AREA = 0 0 200 200
export CORE_AREA = 5.52 5.44 194.12 193.76
export PLACE_DENSITY = 0.6

# TIMING REPAIR
# A little margin, so that the routed parasitics do not undo the repair.
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# REPORTS
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)report.tcl
