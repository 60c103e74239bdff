# Equalization logic constraints

set period 20.0

# Clock
create_clock -name CLK_EQ -period $period [get_ports clk]

# Encoder code
set_input_delay -clock CLK_EQ -max 18.0 [get_ports {code[*]}]
set_input_delay -clock CLK_EQ -min 0.3 [get_ports {code[*]}]

# Control inputs
# The controller launches these on CLK_EQ like the encoder, so they get the
# code's budget. They seldom change, but no multicycle path is taken, to keep
# every register input timed in a single cycle.
set controls [get_ports {rst_n train load load_index[*] load_code[*]}]
set_input_delay -clock CLK_EQ -max 18.0 $controls
set_input_delay -clock CLK_EQ -min 0.3 $controls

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
