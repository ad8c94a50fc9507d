# ============================================================================
# config.mk    OpenROAD flow settings for scull_seq
# ============================================================================

# SCULL_ROOT is set by flow/flow.sh
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME         = scull_seq
export PLATFORM            = sky130hd
export SYNTH_NETLIST_FILES = $(SCULL_ROOT)/build/seq/scull_seq.v
export SDC_FILE            = $(SCULL_ROOT)/flow/scull_seq.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan and repair
# ----------------------------------------------------------------------------

# The die holds one met4 and one met5 strap of the platform's grid.
export DIE_AREA          = 0 0 60 60
export CORE_AREA         = 5.52 5.44 54.74 54.4
export HOLD_SLACK_MARGIN = 0.1

# The platform's own pick for port buffers is a delay cell (clkdlybuf4s15_1),
# which gave EN a 0.7 ns edge into 13 loads at the slow corner. The flow
# uses the synthesis netlist's port buffer instead.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

export POST_FINAL_REPORT_TCL = $(SCULL_ROOT)/flow/corner_slack.tcl
