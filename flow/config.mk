# ---------------------------------------------------------------------------
# config.mk : pll_ctrl through the stock flow on sky130hd
# ---------------------------------------------------------------------------
INTACT_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
INTACT_RTL  := $(abspath $(INTACT_FLOW)/../rtl)
HD_LIB      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ================================================================ design
export DESIGN_NAME        = pll_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(INTACT_RTL)/pll_ctrl_pkg.sv $(INTACT_RTL)/sigma_delta.sv \
                            $(INTACT_RTL)/pll_ctrl.sv
export SDC_FILE           = $(INTACT_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform's full-adder map makes each of the modulator's 24-bit
# accumulators a ripple chain, about 3 ns too slow for fb at the slow
# corner, so adders are left to Yosys's carry-lookahead map and ABC.
export ADDER_MAP_FILE     =

# ================================================================ corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ================================================================ floorplan
export DIE_AREA           = 0 0 200 200
export CORE_AREA          = 10 10 190 190
export PLACE_DENSITY      = 0.60

# ================================================================ repair and routing
export HOLD_SLACK_MARGIN  = 0.10
export TNS_END_PERCENT    = 100
export OR_SEED            = 1
export NUM_CORES          = 1

# CTS picks clkbuf_16 on its own, and at 62.5 MHz the clk_ctl tree that
# keeps running in standby then draws more than its flops. Its delay
# buffers, which match the register tree to the gated tree, ran in standby
# too, so they are left out and hold repair covers the skew.
export CTS_ARGS           = -sink_clustering_enable -repair_clock_nets \
                            -buf_list sky130_fd_sc_hd__clkbuf_2 -delay_buffer_derate 0
