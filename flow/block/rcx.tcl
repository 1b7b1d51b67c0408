# One sign-off corner's parasitics: OpenRCX on the routed block with the corner's rule file, then
# adjust_rc by the corner's scales (flow/block/timing_spec.yaml). Writes the SPEF twice, before
# and after the scaling, so that spec_check.py can measure the scale the STA's SPEF carries.
# `openroad -no_init -no_splash -exit rcx.tcl`; environment: RCX_ODB, RCX_CORNER, RCX_RULES,
# RCX_RES_SCALE, RCX_CAP_SCALE, RCX_SPEF (scaled), RCX_SPEF_RAW (unscaled).
read_db $::env(RCX_ODB)
define_process_corner -ext_model_index 0 $::env(RCX_CORNER)
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(RCX_SPEF_RAW)
adjust_rc -res_factor $::env(RCX_RES_SCALE) -cc_factor $::env(RCX_CAP_SCALE) \
  -gndc_factor $::env(RCX_CAP_SCALE)
write_spef $::env(RCX_SPEF)
puts "rcx corner $::env(RCX_CORNER) rules $::env(RCX_RULES) res_scale $::env(RCX_RES_SCALE)\
 cap_scale $::env(RCX_CAP_SCALE) spef $::env(RCX_SPEF)"
