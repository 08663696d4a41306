export DESIGN_NAME = tsen_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(TSEN_ROOT)/rtl/tsen_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(TSEN_FLOW)/constraint.sdc

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# timed after the flow, one corner at a time; the hot slow corner is the setup-critical one
TIMING_CORNERS = slow fast slow_hot
SLOW_HOT_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
