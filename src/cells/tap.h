// yb_tap: ties the NWell (ntap) and the p-well (ptap) of its row to Metal2 pins VNW and VPW,
// so a block decides what the wells connect to: the rails, or a bulk current sensor.
#pragma once
#include "geom/library.h"

namespace yabis::cells {

geom::Cell& draw_tap(geom::Library& lib);

}  // namespace yabis::cells
