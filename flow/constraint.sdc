# bilby-range correction logic: 25 MHz (40 ns), 5% derate early and late (specification,
# Acceptance check). Inputs are the stages' codes, each stable for about half a period around the
# edge that captures it (architecture, Timing): a 10 ns budget either side.
current_design bilby_correct
set clk_period 40.0
create_clock -name dclk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks dclk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_input_delay 10.0 -clock dclk [get_ports {c[*]}]
set_input_delay 10.0 -clock dclk [get_ports rst_n]
set_output_delay 10.0 -clock dclk [all_outputs]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
