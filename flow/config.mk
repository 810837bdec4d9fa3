# ============================================================================
# config.mk  OpenROAD flow settings of lo_ctrl on sky130hd
# ============================================================================

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)
SC_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME     = lo_ctrl
export DESIGN_NICKNAME = lo_ctrl
export PLATFORM        = sky130hd

# lo_ctrl_cosim.v is the d_cosim wrapper and stays out of the layout
export VERILOG_FILES = $(addprefix $(RTL_DIR)/, lo_ctrl_counter.sv lo_ctrl_window.sv \
                         lo_ctrl_sar.sv lo_ctrl_sequencer.sv lo_ctrl_decoder.sv lo_ctrl.sv)
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# The kit's sign-off pair, which brackets 1.62 to 1.98 V and 0 to 70 C
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2
export TNS_END_PERCENT    = 100

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.55
