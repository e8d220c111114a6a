# ------------------------------------------------------------------------------
# power_tt.tcl  Routed logic power at the typical corner
# ------------------------------------------------------------------------------
# 1.8 V, 25 C, 25 MHz, routed parasitics; OpenSTA's default input activity, so an estimate

read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog $::env(FLOW_RESULTS)/6_final.v
link_design bilby_correct
read_sdc $::env(FLOW_RESULTS)/6_final.sdc
read_spef $::env(FLOW_RESULTS)/6_final.spef
report_power
exit
