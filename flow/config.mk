# ----------------------------------------------------------------
# config.mk: ORFS settings of addivq_ctrl on ihp-sg13g2
# ----------------------------------------------------------------
# CTRL_ROOT (the project's root) is set by flow/run.sh.

export DESIGN_NAME        = addivq_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(CTRL_ROOT)/rtl/addivq_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(CTRL_ROOT)/flow/constraint.sdc

# ---- corners: the stock flow repairs both only when both are named
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05

# ---- floorplan: the stock grid needs a 54 um core for its TopMetal straps;
# 18 um each side holds its supply ring
export DIE_AREA           = 0 0 94 94
export CORE_AREA          = 18 18 76 76
export MAKE_TRACKS        = $(CTRL_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL      = $(CTRL_ROOT)/flow/fastroute.tcl

# ---- no clock: the ports' budgets are repaired after the (empty) tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(CTRL_ROOT)/flow/post_cts.tcl
export CTRL_SDC           = $(SDC_FILE)

# ---- finish: fillers only, no decaps (signoff help closing)
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
