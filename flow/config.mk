# Piquad chip sequencer on sky130hd, read by OpenROAD-flow-scripts (run by flow/run_flow.sh)

export DESIGN_NAME     = piquad_ctrl
export DESIGN_NICKNAME = piquad_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/piquad_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc

# Corners
# Slow at -40 C and 1.60 V, because at this supply the cells are slower cold than hot
# (the routed block lost 0.95 ns of setup slack going from 100 C to -40 C). Fast at -40 C
# and 1.95 V, the highest supply that the kit has a view for, against 1.98 V in the
# specification.
SKY130_HD_LIB   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.55

# Repair
# The flow's hold repair works on its own estimates, so we ask for 100 ps more than zero
# to keep the routed slack positive at the fast corner.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100
