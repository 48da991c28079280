# ==============================================================================
# config.mk                   OpenROAD flow settings of the control logic
# ==============================================================================

FLOW_DIR     := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR  := $(patsubst %/,%,$(dir $(FLOW_DIR)))
CELL_LIB_DIR  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = control
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SDC_FILE           = $(FLOW_DIR)/control.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC builds the counters' adders from gates, which are faster than the kit's
# full and half adders at the divclk rate and far quicker to reach in routing.
export ADDER_MAP_FILE :=

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# The kit's Liberty holds no 1.71 V or 125 C view. The slow view at 1.60 V and
# the fast one at 1.95 V lie outside the supply range on either side, so they
# bound the specification's corners.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

# The router's pin access costs 0.2 to 65 s of CPU a kit cell on this machine,
# and dominates the bench's CPU time. These cells took over 2.5 s for two
# instances when each was accessed alone, and a cheaper cell of the same
# function is always left. Of the flip-flops only dfrtp_1 (18.9 s) and dfxtp_1
# (4.8 s) are left, so set flip-flops become dfrtp_1 between inverters.
SLOW_ACCESS = \
    a2111o_4  a2111oi_4 a211o_4   a211oi_4  a21bo_2   a221o_4   a221oi_2  a221oi_4  \
    a222oi_1  a22o_4    a2bb2o_1  a2bb2o_2  a2bb2o_4  a2bb2oi_4 a311o_1   a311o_2   \
    a311o_4   a311oi_4  a31o_1    a31o_2    a32o_1    a32o_2    a32o_4    a32oi_4   \
    a41o_2    a41o_4    and3_1    and4b_4   and4bb_1  bufbuf_8  dfrbp_1   dfrbp_2   \
    dfrtn_1   dfrtp_2   dfrtp_4   dfxbp_1   dfxbp_2   dfxtp_2   dfxtp_4   ha_4      \
    maj3_4    mux2_8    nand2_8   nand3_4   nand4_4   nand4b_4  nand4bb_4 nor2_8    \
    nor3_4    nor3b_4   nor4_4    nor4b_4   nor4bb_2  nor4bb_4  o2111a_4  o211a_2   \
    o221a_1   o221a_2   o221a_4   o221ai_4  o22ai_4   o2bb2a_4  o2bb2ai_4 o31a_4    \
    o31ai_4   o32a_2    o41a_4    o41ai_2   or4b_2    or4bb_2   xnor2_4   xnor3_1   \
    xnor3_4   xor2_2    xor2_4    *_12      *_16      dfb*      dfs*      fa*       \
    ha_*      mux4_*

export DONT_USE_CELLS += $(addprefix sky130_fd_sc_hd__,$(SLOW_ACCESS))

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

# Two free sites either side of every cell halve the pin access time against
# abutted cells, and the router's first pass left 672 violations instead of
# 1266 before met1 was taken from global routing.
export CORE_UTILIZATION                   = 30
export PLACE_DENSITY                      = 0.60
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2

# ------------------------------------------------------------------------------
# Clock tree and repair
# ------------------------------------------------------------------------------

# The port budgets count from the built tree's mean arrival, so the SDC is read
# again after the tree and the repair runs there instead.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export CONTROL_SDC            = $(SDC_FILE)

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

# The detailed router reuses the pin access of global routing instead of
# computing it a second time. Global routing leaves met1 to the pins
# (global_route.tcl).
export DETAILED_ROUTE_ARGS  = -no_pin_access -droute_end_iter 64 -verbose 1
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/global_route.tcl

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

# Timing is judged afterwards by OpenSTA one corner at a time, and no supply
# grid analysis is wanted, so the flow's own metrics and drop analysis are off.
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES   =
export GND_NETS_VOLTAGES   =
