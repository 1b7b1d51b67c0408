// Fillers yb_fill_<sites>: rails, wells and implant only, to keep rows continuous.
#pragma once
#include "geom/library.h"

namespace yabis::cells {

geom::Cell& draw_filler(geom::Library& lib, int sites);

}  // namespace yabis::cells
