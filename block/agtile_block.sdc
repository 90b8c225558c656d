# ------------------------------------------------------------------
# agtile_block.sdc : constraints of the routed test block
# ------------------------------------------------------------------

# The CLK pin of ag_dpg ends this clock, and PULS leaves it on edge
# arcs, so the flops' D to PULS checks are not timed in the block.
create_clock -name clk -period 10.0 [get_ports CLK]

set_input_delay  1.0 -clock clk [get_ports {D[*]}]
set_output_delay 1.0 -clock clk [get_ports {Q[*]}]
