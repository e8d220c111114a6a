# Power of the routed correction logic at the typical Liberty corner (1.8 V, 25 C), 25 MHz,
# with the routed parasitics; switching activity is OpenSTA's default for inputs (an estimate).
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog $::env(FLOW_RESULTS)/6_final.v
link_design bilby_correct
read_sdc $::env(FLOW_RESULTS)/6_final.sdc
read_spef $::env(FLOW_RESULTS)/6_final.spef
report_power
exit
