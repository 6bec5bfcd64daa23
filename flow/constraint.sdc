current_design vigiq_ctrl

# clocks
# fb runs at 125 MHz in lock, but band search counts it at code 15, up to 4.35 GHz / 32 = 136 MHz,
# so its domain is timed at 7.0 ns.
create_clock -name ref_clk -period 8.0 [get_ports ref_clk]
create_clock -name fb -period 7.0 [get_ports fb]
set_clock_uncertainty 0.1 [all_clocks]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# crossings
# Every bit between the domains enters a two-flop synchroniser, except the frozen fb count, which
# is read two reference cycles after its acknowledge falls. One fb period bounds each path. OpenSTA
# has no -datapath_only, so the bound includes both clock trees, and hold is not checked across.
foreach {from to} {ref_clk fb fb ref_clk} {
    set_max_delay 7.0 -from [get_clocks $from] -to [get_clocks $to]
    set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
}

# register bus and outputs, timed against ref
set bus_inputs [get_ports {addr[*] wdata[*] we}]
set_input_delay 2.0 -clock ref_clk $bus_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 $bus_inputs
set_output_delay 2.0 -clock ref_clk [all_outputs]
set_load 0.010 [all_outputs]

# asynchronous inputs
# The reset and the four flags from the analog blocks each pass a synchroniser, so their input paths
# are not timed; the reset release is timed from the synchroniser's output.
set async_inputs [get_ports {rst_n late low high q_leads}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 $async_inputs
set_false_path -from $async_inputs
