# ----------------------------------------------------------------------------
# config.mk    ORFS configuration of eistor_ctrl on sky130hd
# ----------------------------------------------------------------------------

export DESIGN_NAME = eistor_ctrl
export PLATFORM    = sky130hd

flow_dir := $(abspath $(dir $(DESIGN_CONFIG)))
root_dir := $(abspath $(flow_dir)/..)
lib_dir  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# sources and constraints
# ----------------------------------------------------------------------------

export VERILOG_FILES = $(root_dir)/rtl/eistor_ctrl.sv
export SDC_FILE      = $(flow_dir)/constraint.sdc

# SDC_FILE is unset by the later stages, so the hook gets its own name.
export EISTOR_SDC            = $(flow_dir)/constraint.sdc
export POST_GLOBAL_ROUTE_TCL = $(flow_dir)/restore_sdc.tcl

# ----------------------------------------------------------------------------
# timing corners
# ----------------------------------------------------------------------------

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(lib_dir)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(lib_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# ----------------------------------------------------------------------------
# floorplan and run
# ----------------------------------------------------------------------------

# A low utilisation keeps the core wide enough for two met4 and met5 straps.
export CORE_UTILIZATION  = 25
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.5

export OR_SEED   = 1
export NUM_CORES ?= 1
