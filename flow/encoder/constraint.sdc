# moucam encoder constraints

current_design moucam_encoder

create_clock -name clk -period 10.0 [get_ports CLK]

# search results
# Every MM line is final 6.0 ns after the edge, and none moves before SEARCH_EN rises at 3.0 ns.
set_input_delay -clock clk -max 6.0 [get_ports {MM[*]}]
set_input_delay -clock clk -min 3.0 [get_ports {MM[*]}]

# controls
# EN and RST_N come from registers on CLK outside the macro, given 2.0 ns for launch and wire.
set_input_delay -clock clk -max 2.0 [get_ports {EN RST_N}]
set_input_delay -clock clk -min 0.0 [get_ports {EN RST_N}]

# outputs
# The receiving register and its wire are given 2.0 ns of the cycle.
set_output_delay -clock clk -max 2.0 [get_ports {ADDR[*] HIT MULTI_HIT}]
set_output_delay -clock clk -min 0.0 [get_ports {ADDR[*] HIT MULTI_HIT}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
