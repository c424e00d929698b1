current_design hub_match_logic
create_clock -name CLK -period 9.0000 -waveform {0.0000 6.0000} [get_ports {CLK}]
set_propagated_clock [get_clocks {CLK}]
set_timing_derate -early 0.9000
