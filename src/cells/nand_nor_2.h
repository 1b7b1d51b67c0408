// Two-input NAND and NOR at double drive: two series pairs in parallel on one Activ.
#pragma once
#include "geom/library.h"

namespace yabis::cells {

geom::Cell& draw_nand2_2(geom::Library& lib);
geom::Cell& draw_nor2_2(geom::Library& lib);

}  // namespace yabis::cells
