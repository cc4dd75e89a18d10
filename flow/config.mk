export DESIGN_NAME = calibration
export DESIGN_NICKNAME = calibration
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/calibration.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/calibration.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v56.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export OR_SEED = 1

# clock tree
# small buffers and no balancing loads, because the tree toggles in every period of the search
# CTS_ARGS replaces the flow's own arguments, so the first two are repeated here
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list sky130_fd_sc_hd__clkbuf_4 -dont_use_dummy_load
