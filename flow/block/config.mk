# ORFS DESIGN_CONFIG for the routed YABIS block on our own library only.
# The platform is the run-time copy made by flow/block/setup_platform.sh (build/block/platform):
# the kit's tech files with the kit's standard cells removed and our config/pdn/tapcell.
include $(dir $(lastword $(MAKEFILE_LIST)))block_common.mk

export PLATFORM_DIR = $(YABIS_ROOT)/build/block/platform
# Library views: lib/ (committed LEF/Liberty), build/gds/yabis.gds, schematics/ -> yabis.cdl.
export YABIS_LIB_DIR ?= $(YABIS_ROOT)/lib
export YABIS_LEF     ?= $(YABIS_LIB_DIR)/yabis.lef
export YABIS_GDS     ?= $(YABIS_ROOT)/build/gds/yabis.gds
export YABIS_CDL     ?= $(YABIS_ROOT)/build/block/yabis.cdl
