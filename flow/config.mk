# ==============================================================================================
# flow/config.mk: sequencer design for the stock OpenROAD flow
# ==============================================================================================
# SEQ_ROOT is the project's root, set by flow/seq_flow.py; the flow reads this file from its own
# folder, so every path here is absolute.

# ---- design -----------------------------------------------------------------------------------
export DESIGN_NAME        = seq
export DESIGN_NICKNAME    = seq
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(SEQ_ROOT)/rtl/seq.sv
export SDC_FILE           = $(SEQ_ROOT)/flow/seq.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- corners ----------------------------------------------------------------------------------
SEQ_LIB_DIR               = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.15
export SETUP_SLACK_MARGIN = 0.0

# ---- floorplan --------------------------------------------------------------------------------
# The core spans three met4 and met5 strap pitches of the platform's power grid, so every row is
# strapped; a smaller die leaves the met5 pins without a stripe.
export DIE_AREA           = 0 0 100 100
export CORE_AREA          = 10 10 90 90
export PLACE_DENSITY      = 0.30

# ---- run --------------------------------------------------------------------------------------
export NUM_CORES          = 1
export OR_SEED            = 1
export GENERATE_ARTIFACTS_ON_FAILURE = 0
