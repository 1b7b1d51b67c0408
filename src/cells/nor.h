// NOR gates: parallel NMOS, series PMOS stack.
#pragma once
#include "geom/library.h"

namespace yabis::cells {

geom::Cell& draw_nor2_1(geom::Library& lib);
geom::Cell& draw_nor3_1(geom::Library& lib);

}  // namespace yabis::cells
