# ------------------------------------------------------------------------------
# constraint.sdc  Correction logic at 25 MHz, 5% derate
# ------------------------------------------------------------------------------

# ---- clock -------------------------------------------------------------------
current_design bilby_correct
set clk_period 40.0
create_clock -name dclk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks dclk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- ports -------------------------------------------------------------------
# each code is stable for about half a period around its capture edge: 10 ns either side
set_input_delay 10.0 -clock dclk [get_ports {c[*]}]
set_input_delay 10.0 -clock dclk [get_ports rst_n]
set_output_delay 10.0 -clock dclk [all_outputs]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
