# bilby-range: the correction logic through the stock OpenROAD flow (sky130hd), slow and fast.
# flow/run.py calls the flow with this file; FLOW_DIR is set there (the folder of this file).
export DESIGN_NAME     = bilby_correct
export DESIGN_NICKNAME = bilby_correct
export PLATFORM        = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/bilby_correct.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# Both Liberty corners that bound the converter's supply and temperature: slow 1.60 V 100 C
# (below the 1.7 V floor, so pessimistic) and fast 1.95 V -40 C.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# kit notes: -noabc avoids slow ripple adders
export SYNTH_ARGS = -noabc
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export TNS_END_PERCENT = 100
