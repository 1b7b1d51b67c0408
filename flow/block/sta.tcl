# OpenSTA timing of the routed block at one corner: `sta -no_init -no_splash -exit sta.tcl`.
# Environment: STA_TOP, STA_LIB (Liberty of the corner), STA_NETLIST (6_final.v),
# STA_SDC (6_final.sdc, the SDC ORFS wrote), STA_SPEF (the corner's own SPEF, flow/block/rcx.tcl);
# optional: STA_CORNER_TCL (the corner's settings written from flow/block/timing_spec.yaml),
# STA_EXTRA_TCL (a gate case: one setting moved to its limit), STA_SDC_OUT (write_sdc of the
# settings in effect), STA_USED_OUT (which Liberty, SDC and SPEF this run read).
# run.sh fails the stage on any "Warning" or "Error" line of this run. The block's one
# intended combinational loop (the ring oscillator u_ring.*, cut by set_disable_timing in the
# SDC) is checked here: check_setup -loops must report exactly that loop and nothing else.
read_liberty $::env(STA_LIB)
read_verilog $::env(STA_NETLIST)
link_design $::env(STA_TOP)
read_sdc $::env(STA_SDC)
foreach var {STA_CORNER_TCL STA_EXTRA_TCL} {
  if { [info exists ::env($var)] && $::env($var) ne "" } { source $::env($var) }
}
read_spef $::env(STA_SPEF)
foreach clk [all_clocks] {
  if { [llength [get_property $clk sources]] > 0 } { set_propagated_clock $clk }
}
if { [info exists ::env(STA_SDC_OUT)] && $::env(STA_SDC_OUT) ne "" } {
  write_sdc -no_timestamp $::env(STA_SDC_OUT)
}
if { [info exists ::env(STA_USED_OUT)] && $::env(STA_USED_OUT) ne "" } {
  set f [open $::env(STA_USED_OUT) w]
  foreach {key var} {liberty STA_LIB sdc STA_SDC spef STA_SPEF} { puts $f "$key $::env($var)" }
  close $f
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
report_worst_slack -max -digits 6
report_worst_slack -min -digits 6
report_tns -max -digits 4
# design limits of the SDC (set_max_transition/_capacitance/_fanout): the worst pin, the
# violators and their count, and the worst slack with the limit there (ns, pF). The worst slack
# decides (signoff.py): this OpenSTA's -violators list and violation counts missed a
# max-capacitance violator of slack -1e-4, and sta::max_fanout_violation_count crashes it.
foreach kind {slew capacitance fanout} {
  report_check_types -max_$kind -digits 4
  sta::redirect_string_begin
  report_check_types -max_$kind -violators -digits 4
  set viol [sta::redirect_string_end]
  puts -nonewline $viol
  puts "limit $kind violations [regexp -all {\(VIOLATED\)} $viol]\
 slack [sta::max_${kind}_check_slack] limit [sta::max_${kind}_check_limit]"
}
