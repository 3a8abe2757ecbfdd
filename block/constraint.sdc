# Routed block of yardcells: one clock on CLK.
current_design yardcells_block

set clk_period 2.5
create_clock -name clk -period $clk_period [get_ports CLK]
set_input_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {SI LOOP}]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [get_ports SO]
