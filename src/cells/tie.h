// Tie cells yb_tiehi / yb_tielo: constant outputs through a transistor, never a rail
// straight to a gate (a gate oxide on a rail sees every supply bump).
#pragma once
#include "geom/library.h"

namespace yabis::cells {

geom::Cell& draw_tiehi(geom::Library& lib);
geom::Cell& draw_tielo(geom::Library& lib);

}  // namespace yabis::cells
