// Row cells of this family, appended to the library's catalog in library order.
#pragma once
#include <vector>
#include "cells/catalog.h"

namespace yabis::cells {

void add_flop_cells(geom::Library& lib, std::vector<CellEntry>& out);

}  // namespace yabis::cells
