// Placements in which row cells are DRC-checked: tapless cells are only legal within LU.a
// of a tap, and abutment faults only show beside neighbours.
#pragma once
#include <vector>
#include "geom/library.h"

namespace yabis::blocks {

// "ctx_<cell>": tap | cell | tap on one row.
geom::Cell& between_taps(geom::Library& lib, const geom::Cell& cell, const geom::Cell& tap);

// "abutment_array": every ordered pair of cells side by side, as drawn and mirrored (MY),
// each pair led by a tap; rows alternate R0 and MX so that flipped rows share rails.
geom::Cell& abutment_array(geom::Library& lib, const std::vector<const geom::Cell*>& cells,
                           const geom::Cell& tap);

}  // namespace yabis::blocks
