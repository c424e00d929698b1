current_design hub_match_logic

# CLOCK
# The shortest cycle that the macro allows: 6 ns high, then 3 ns low.
set clk_period 9.0
create_clock -name CLK -period $clk_period -waveform {0 6} [get_ports CLK]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# CLK and WA come from the macro pins, which the host drives through 200 ohm with 100 ps edges. WLP, MATCH and
# RESET_B come from the macro's own gates, and each output drives a wordline driver or a macro pin, about 20 fF
# with its wire.
set host_inputs [get_ports {CLK WA[*]}]
set_drive 0.2 $host_inputs
set_input_transition 0.1 $host_inputs
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {WLP MATCH[*] RESET_B}]
set_load 0.02 [all_outputs]

# MATCH INTO THE ENCODER
# MATCH settles within the 5 ns search time and changes no earlier than 1 ns after CLK rises.
set_input_delay -clock CLK -max 5.0 [get_ports {MATCH[*]}]
set_input_delay -clock CLK -min 1.0 [get_ports {MATCH[*]}]

# VALID AND ADDR TO THE HOST
# Registered on CLK fall, they must be settled at the next CLK rise, 3 ns later at the shortest low phase.
set_output_delay -clock CLK -max 0.0 [get_ports {VALID ADDR[*]}]
set_output_delay -clock CLK -min 0.0 [get_ports {VALID ADDR[*]}]

# RESET
# RESET_B is released when PD falls, and CLK then stays low for 5 ns and high for at least 6 ns before the
# registers' falling edge. The release is bounded to 5 ns and has no removal check, since no clock edge is near it.
set_max_delay 5.0 -from [get_ports RESET_B]
set_false_path -hold -from [get_ports RESET_B]

# WRITE DECODER
# WS must settle before the write pulse opens, and WA is set up 0.5 ns ahead of CLK while WLP opens 0.35 ns after
# it at ss (schematic), so both paths get 0.8 ns. WLP closes 2.3 ns after CLK there, so WL still closes more than
# 1 ns before the inputs' hold ends.
set_max_delay 0.8 -from [get_ports {WLP WA[*]}] -to [get_ports {WS[*]}]
