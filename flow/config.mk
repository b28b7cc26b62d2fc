export PLATFORM = asap7
export DESIGN_NAME = krasp_logic
export DESIGN_NICKNAME = krasp_logic

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# SOURCES
export VERILOG_FILES = $(addprefix $(PROJECT_ROOT)/rtl/, \
    freq_counter.sv lock_monitor.sv krasp_regs.sv krasp_ctrl.sv krasp_logic.sv)
export SDC_FILE = $(PROJECT_ROOT)/flow/krasp_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The platform defaults to its fast corner, so synthesis is pointed at the slow
# one and the later steps repair against both.
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
# in ps, the unit of the kit's Liberty
export HOLD_SLACK_MARGIN = 20

# FLOORPLAN
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60
