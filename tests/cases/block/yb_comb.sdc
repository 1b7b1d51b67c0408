# Combinational block: a virtual clock times the input-to-output paths.
current_design yb_comb
create_clock -name vclk -period 2.0
set_input_delay  0.2 -clock vclk [all_inputs]
set_output_delay 0.2 -clock vclk [all_outputs]
# The ring oscillator is a deliberate loop: break it at the NAND's feedback input.
set_disable_timing -from A -to Y [get_cells u_ring.u_n0*]
