# sar_ctrl constraints
current_design sar_ctrl

set period 208.333
set dac_budget 5.0
set output_budget [expr {0.2 * $period}]

# Clocks
create_clock -name clk -period $period [get_ports CLK]

# Forward TE and STROBE as clocks at their ports
# TE is the clock gated behind an inverter, so it rises at the falling edge of CLK.
create_generated_clock -name te -source [get_ports CLK] -edges {2 3 4} [get_ports TE]
create_generated_clock -name strobe -source [get_ports CLK] -divide_by 1 [get_ports STROBE]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Comparator decision
# CMP follows STROBE rising by one latch decision, at most 5 ns.
set_input_delay -clock strobe -max 5.0 [get_ports CMP]
set_input_delay -clock strobe -min 0.0 [get_ports CMP]

# Asynchronous reset
# RST_N asserts at any time and releases while every register it clears is
# held by the synchronizer or a closed clock gate, so it keeps a setup bound
# and no hold check.
set_input_delay -clock clk 0.0 [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

# Clear of the SAR register
# Armed releases the clear at the falling edge of cycle 13, where every pair's
# gate is closed, so no SAR clock edge falls with it and the removal check has
# no edge to hold against. The recovery check against the next edge stays.
set_false_path -hold -from [get_cells {armed$*}] -to [all_registers -async_pins]

# DAC controls
# A decision registered at a falling edge must reach the DAC drivers within
# dac_budget of that same edge, so the delay counts against the next falling edge.
set dac_ports [get_ports {PH[*] PL[*] NH[*] NL[*]}]
set_output_delay -clock clk -clock_fall -max [expr {$period - $dac_budget}] $dac_ports
set_output_delay -clock clk -clock_fall -min 0.0 $dac_ports

# Sampling switch, code and DONE
set other_ports [get_ports {SAMPLE DATA[*] DONE}]
set_output_delay -clock clk -max $output_budget $other_ports
set_output_delay -clock clk -min 0.0 $other_ports
