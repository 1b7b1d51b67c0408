current_design yb_block
set clk_period 2.0
create_clock -name core_clock -period $clk_period [get_ports clk]
set_input_delay  [expr {$clk_period * 0.2}] -clock core_clock [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * 0.2}] -clock core_clock [all_outputs]
# The ring oscillator is a deliberate loop: break it at the NAND's feedback input.
set_disable_timing -from A -to Y [get_cells u_ring.u_n0*]
