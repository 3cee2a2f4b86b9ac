FUMSINE_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
FUMSINE_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = fumsine_cal
export DESIGN_NICKNAME = fumsine_cal
export PLATFORM = sky130hd

# sources
export VERILOG_FILES = $(FUMSINE_FLOW)/../rtl/fumsine_cal.sv
export VERILOG_DEFINES = -DFUMSINE_CELLS
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FUMSINE_FLOW)/fumsine_cal.sdc

# abc maps adders to ripple chains on sky130hd
export SYNTH_ARGS = -noabc

# timing corners
# slow lies 20 mV under the ss_cold supply, and fast is the kit's quickest
# view, at -40 C rather than the 85 C of ff_hot
export CORNERS = slow fast
export SLOW_LIB_FILES = $(FUMSINE_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(FUMSINE_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# clock tree
# the tree is built for clk only. A tree under step_buffer would add about
# 0.5 ns to the step clock, all of it lost on the step-to-clk paths, and
# the clkbuf_16 drives the 20 step registers alone with little skew.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets clk

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# finish
export USE_FILL = 1
export OR_SEED = 7
