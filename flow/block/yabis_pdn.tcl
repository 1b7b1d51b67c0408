# YABIS power grid: the platform's VDD/VSS grid (Metal1 follow-pins, TopMetal1/2 ring and
# stripes), with follow-pins as wide as our cells' Metal1 rails (0.29 um, not the kit's 0.44).
# The bulk pins VNW/VPW are secondary supplies; this plain block ties them to VDD/VSS: the
# logic cells' VNW/VPW are their wells (no LEF geometry), the taps' VNW/VPW are Metal2 strips
# that yabis_tap_ties.tcl joins to the VDD/VSS rails with one Via1 each after pdngen.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
add_global_connection -net {VDD} -pin_pattern {^VNW$}
add_global_connection -net {VSS} -pin_pattern {^VPW$}
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths {5.0} -spacings {2.0} \
  -core_offsets {4.5} -connect_to_pads
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.29} -pitch {7.56} -offset {0} \
  -followpins -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.200} -pitch {75.6} -offset {13.600} \
  -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {TopMetal2} -width {2.200} -pitch {75.6} -offset {13.600} \
  -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}
