# ------------------------------------------------------------------------------
# config.mk  Correction logic through the stock flow, sky130hd
# ------------------------------------------------------------------------------
# flow/run.py sets FLOW_DIR, the folder of this file

export DESIGN_NAME        = bilby_correct
export DESIGN_NICKNAME    = bilby_correct
export PLATFORM           = sky130hd

# ---- sources -----------------------------------------------------------------
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/bilby_correct.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# ---- corners -----------------------------------------------------------------
# slow 1.60 V 100 C (below the 1.7 V floor, so pessimistic) and fast 1.95 V -40 C
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# ---- synthesis and placement -------------------------------------------------
# -noabc avoids slow ripple adders
export SYNTH_ARGS         = -noabc
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.6
export TNS_END_PERCENT    = 100
