// AND2 / OR2: a NAND2 / NOR2 stage driving an inverter.
#pragma once
#include "geom/library.h"

namespace yabis::cells {

geom::Cell& draw_and2_1(geom::Library& lib);
geom::Cell& draw_or2_1(geom::Library& lib);

}  // namespace yabis::cells
