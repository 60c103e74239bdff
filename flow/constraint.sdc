# Equalization logic constraints

set period 20.0

# Clock
create_clock -name CLK_EQ -period $period [get_ports clk]

# Encoder code
set_input_delay -clock CLK_EQ -max 18.0 [get_ports {code[*]}]
set_input_delay -clock CLK_EQ -min 0.3 [get_ports {code[*]}]

# Control inputs
# TRAIN, LOAD and the load word come from registers of the host on CLK_EQ and change
# seldom, so they are given half the period. The datasheet states this budget.
set controls [get_ports {train load load_index[*] load_code[*]}]
set_input_delay -clock CLK_EQ -max 10.0 $controls
set_input_delay -clock CLK_EQ -min 0.3 $controls

# Reset
# rst_n asserts at once and is released through the equalizer's own two-stage
# synchronizer, so only the synchronizer sees it.
set_input_delay -clock CLK_EQ 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# Thresholds to the slices
set_output_delay -clock CLK_EQ 16.0 [get_ports {thresholds[*]}]

# Input drivers
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]

# On-chip variation
# Early paths are 5% faster and late paths 5% slower at each corner, on
# cells and on wires.
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay
