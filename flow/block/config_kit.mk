# ORFS DESIGN_CONFIG for the comparison: the same Verilog and settings on the kit's own
# library, platform unchanged ($(FLOW_HOME)/platforms/ihp-sg13g2). The explicit yb_ cell
# instances of the block map onto the kit's counterparts through kit_yb_cells.v.
include $(dir $(lastword $(MAKEFILE_LIST)))block_common.mk

export VERILOG_FILES += $(YABIS_ROOT)/flow/block/kit_yb_cells.v
