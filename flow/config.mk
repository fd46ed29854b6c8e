export PLATFORM         = asap7
export DESIGN_NAME      = saiga_ctl
export DESIGN_NICKNAME  = saiga_ctl

SAIGA_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES      = $(SAIGA_FLOW)/../rtl/saiga_ctl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SAIGA_FLOW)/saiga_ctl.sdc

# CORNERS
# The platform maps at its fast corner unless told otherwise, so synthesis
# is pointed at the slow one. Repair and the final report see both.
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 1
export PLACE_DENSITY     = 0.60

# Two sites either side of every cell leave room between neighbouring pins,
# which cuts the search for pin access points to about a third.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2

# REPAIR
# Margins in ps. The hold margin covers the change from the router's
# estimate to extracted parasitics.
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 0

# ROUTING
# Routing stops after a fixed count of passes, so a block that will not
# route ends with its DRC count in the metrics rather than running on.
# The global route step has already found the pins' access points and kept
# them in the database, so the detailed router reuses them (-no_pin_access).
# These arguments replace the flow's own, which is why the bound is here.
export DETAILED_ROUTE_ARGS = -droute_end_iter 20 -verbose 1 -drc_report_iter_step 5 -no_pin_access

# REPORTS
export POST_FINAL_REPORT_TCL = $(SAIGA_FLOW)/corner_metrics.tcl
