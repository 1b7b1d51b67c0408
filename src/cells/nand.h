// NAND gates: series NMOS stack, parallel PMOS.
#pragma once
#include "geom/library.h"

namespace yabis::cells {

geom::Cell& draw_nand2_1(geom::Library& lib);
geom::Cell& draw_nand3_1(geom::Library& lib);

}  // namespace yabis::cells
