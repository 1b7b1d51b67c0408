// Decoupling cells yb_decap_<sites>: NMOS gate capacitors between VDD and VSS.
#pragma once
#include "geom/library.h"

namespace yabis::cells {

geom::Cell& draw_decap(geom::Library& lib, int sites);

}  // namespace yabis::cells
