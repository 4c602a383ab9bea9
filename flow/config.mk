# rutil_ctrl through the kit's stock OpenROAD flow (flow/run.sh)
export PLATFORM    = asap7
export DESIGN_NAME = rutil_ctrl
export DESIGN_NICKNAME = rutil_ctrl

export FLOW_DIR    := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export VERILOG_FILES = $(sort $(wildcard $(FLOW_DIR)/../rtl/rutil_ctrl*.sv))
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The analog blocks are on LVT devices, so the logic and its kit buffers are too
export ASAP7_USE_VT = LVT

# Synthesis at the slow corner; repair at both
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Floorplan
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 1
export PLACE_DENSITY     = 0.55

# Margins in ps, so that sign-off's own timing keeps some slack
export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN  = 10
