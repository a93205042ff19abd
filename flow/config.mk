# ----------------------------------------------------------------------------
# config.mk  Stock flow settings of the self-test on sky130hd
# ----------------------------------------------------------------------------
# Paths are relative to the run folder, which holds copies of the sources.

# Design
export DESIGN_NAME        = hb_bist
export PLATFORM           = sky130hd
export VERILOG_FILES      = hb_bist.sv
export SDC_FILE           = hb_bist.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# At 1.95 V the cells are faster at -40 C than at 100 C, and -40 C lies inside
# the rated range, so ff_n40C_1v95 is the hold corner.
LIBERTY_DIR               = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION   = 30

# Timing repair
# Hold is repaired with margin, because routing still moves it afterwards.
export HOLD_SLACK_MARGIN  = 0.25
export SETUP_SLACK_MARGIN = 0.10
