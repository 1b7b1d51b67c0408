#!/usr/bin/env bash
# Make the run-time platform for the YABIS block: a copy of $FLOW_HOME/platforms/ihp-sg13g2 in
# build/block/platform (outside git), without the kit's standard-cell LEF/Liberty/GDS/CDL/Verilog,
# with our config.mk, pdn, tapcell and tap-tie scripts; and build/block/yabis.cdl from
# schematics/yb_*.cdl. Nothing of this copy is committed.
set -euo pipefail
HERE=$(cd "$(dirname "$0")" && pwd)
ROOT=$(cd "$HERE/../.." && pwd)
. "$HERE/../tools.sh"  # FLOW_HOME, PDK (flow/tools.env)
SRC=$FLOW_HOME/platforms/$PDK
OUT=${BLOCK_BUILD:-$ROOT/build/block}
PLAT=$OUT/platform

test -d "$SRC" || { echo "setup_platform: no $SRC" >&2; exit 1; }
mkdir -p "$OUT"
rm -rf "$PLAT"
# the kit's SRAM macro views are not needed by the block: leave them out of the copy
cp -r "$SRC" "$PLAT"
rm -f "$PLAT"/lef/RM_IHPSG13_* "$PLAT"/lib/RM_IHPSG13_* "$PLAT"/gds/RM_IHPSG13_* \
      "$PLAT"/cdl/RM_IHPSG13_* "$PLAT"/verilog/RM_IHPSG13_*
# the kit's standard cells: none may reach the flow
rm -f "$PLAT"/lef/sg13g2_stdcell.lef "$PLAT"/lib/sg13g2_stdcell_*.lib \
      "$PLAT"/gds/sg13g2_stdcell.gds "$PLAT"/cdl/sg13g2_stdcell.cdl \
      "$PLAT"/verilog/sg13g2_stdcell.v "$PLAT"/cells_latch.v "$PLAT"/cells_clkgate.v \
      "$PLAT"/tapcell.tcl "$PLAT"/pdn.tcl
if ls "$PLAT"/lef "$PLAT"/lib "$PLAT"/gds "$PLAT"/cdl "$PLAT"/verilog | grep -q stdcell; then
  echo "setup_platform: a kit stdcell file is left in $PLAT" >&2; exit 1
fi
cp "$HERE/platform_config.mk" "$PLAT/config.mk"
cp "$HERE/yabis_pdn.tcl" "$HERE/yabis_tapcell.tcl" "$HERE/yabis_tap_ties.tcl" \
   "$HERE/yabis_cells_clkgate.v" "$PLAT/"

# one CDL with every cell of ours (write_cdl -masters and LVS)
{
  echo "* YABIS cells: concatenated from schematics/yb_*.cdl by flow/block/setup_platform.sh"
  for f in "$ROOT"/schematics/yb_*.cdl; do cat "$f"; echo; done
} > "$OUT/yabis.cdl"
echo "setup_platform: $PLAT ($(du -sh "$PLAT" | cut -f1)), $OUT/yabis.cdl ($(grep -ci '^\.subckt' "$OUT/yabis.cdl") cells)"
