# snipe_ctrl on the stock ORFS asap7 platform (SNIPE architecture, Logic)
export PLATFORM     = asap7
export DESIGN_NAME  = snipe_ctrl
export DESIGN_NICKNAME = snipe_ctrl

SNIPE_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
export VERILOG_FILES = $(SNIPE_ROOT)/rtl/snipe_ctrl.sv $(SNIPE_ROOT)/rtl/snipe_pi.sv \
                       $(SNIPE_ROOT)/rtl/snipe_sd.sv
# the stock Yosys frontend rejects snipe_pi.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE     = $(SNIPE_ROOT)/flow/constraint.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs
export SNIPE_SDC    = $(SNIPE_ROOT)/flow/constraint.sdc

# LVT cells with SLVT beside them and the adders left to ABC: the PI update's half cycle less
# the TDC's 450 ps closes at the slow Liberty with none of RVT, LVT alone or the platform's
# full-adder map (snipe_ctrl datasheet, Flow). No ABC_CLOCK_PERIOD_IN_PS: the stock speed
# script has no delay target, so the netlist is the same at any period.
export ASAP7_USE_VT   = LVT SLVT
export ADDER_MAP_FILE =

# synthesis at the slow Liberty, repair at both
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20

# port budgets follow the tree: SDC read again once it is built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SNIPE_ROOT)/flow/post_cts.tcl

# repair: the stock effort, every violating endpoint; the worst 5% alone left a clk_sd path
# short (snipe_ctrl datasheet, Flow)

# die: 35% utilisation, which the router closes
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.50

# route: layer adjustment 0.5 and cell padding, for fewer detailed-route violations
# (SNIPE design review, DR39)
export FASTROUTE_TCL = $(SNIPE_ROOT)/flow/fastroute.tcl
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# worst slack at each corner, after the flow's final report
export POST_FINAL_REPORT_TCL = $(SNIPE_ROOT)/flow/final_corners.tcl
