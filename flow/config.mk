# ----------------------------------------------------------------------------
# config.mk    stock flow settings for the frame sequencer
# ----------------------------------------------------------------------------
# Read by $(FLOW_HOME)/Makefile through DESIGN_CONFIG, which flow/run_flow.sh
# passes as an absolute path; the design's files are found beside it.

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---- design ----------------------------------------------------------------
export DESIGN_NAME        = olacount_seq
export DESIGN_NICKNAME    = olacount_seq
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/olacount_seq.sv
export SDC_FILE           = $(FLOW_DIR)/olacount_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- floorplan -------------------------------------------------------------
# A fixed die with a 5.5 um ring between core and edge. Sized by utilization,
# the die put its last met4 strap beside the pins of one edge, and the met3
# pin routes there kept four spacing violations through 16 router iterations.
# The 64 SEL and 64 RST row lines, each a flop, double the cell area, so the
# die grows from 120 to 160 um a side to keep the old utilization.
export DIE_AREA           = 0 0 160 160
export CORE_AREA          = 5.52 5.44 154.56 154.56
export PLACE_DENSITY      = 0.60

# ---- corners ---------------------------------------------------------------
# The stock flow repairs at both ends: the slowest hd Liberty (cold, 1.60 V,
# slower than the hot one here) and the fastest (cold, 1.95 V).
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.1
