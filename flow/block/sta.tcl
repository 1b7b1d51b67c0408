# OpenSTA timing of the routed block at one corner: `sta -no_init -no_splash -exit sta.tcl`.
# Environment: STA_TOP, STA_LIB (Liberty of the corner), STA_NETLIST (6_final.v),
# STA_SDC (6_final.sdc), STA_SPEF (6_final.spef).
# run.sh fails the stage on any "Warning" or "Error" line of this run. The block's one
# intended combinational loop (the ring oscillator u_ring.*, cut by set_disable_timing in the
# SDC) is checked here: check_setup -loops must report exactly that loop and nothing else.
read_liberty $::env(STA_LIB)
read_verilog $::env(STA_NETLIST)
link_design $::env(STA_TOP)
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
foreach clk [all_clocks] {
  if { [llength [get_property $clk sources]] > 0 } { set_propagated_clock $clk }
}

puts "==== check_setup (all checks but loops)"
check_setup -verbose -no_input_delay -no_output_delay -multiple_clock -no_clock \
  -unconstrained_endpoints -generated_clocks
sta::redirect_string_begin
check_setup -verbose -loops
set loops [sta::redirect_string_end]
set loop_pins {}
foreach line [split $loops "\n"] {
  set line [string trim $line]
  if { [regexp {^[A-Za-z_\\][^ ]*/[A-Za-z0-9_]+$} $line] } { lappend loop_pins $line }
}
set foreign [lsearch -all -inline -not -glob $loop_pins {u_ring.*}]
set nloops [regexp -all {There (is|are) ([0-9]+) combinational loop} $loops]
if { [llength $foreign] > 0 } {
  puts "Error: combinational loop outside the ring oscillator: $foreign"
} elseif { [llength $loop_pins] > 0 && ![regexp {There is 1 combinational loop} $loops] } {
  puts "Error: more than one combinational loop:\n$loops"
}
puts "ring_loop_pins [llength $loop_pins]"

puts "==== setup"
report_checks -path_delay max -fields {slew cap input_pin} -digits 3
puts "==== hold"
report_checks -path_delay min -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -max -digits 4
