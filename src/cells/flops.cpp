#include "cells/flops.h"

namespace yabis::cells {

void add_flop_cells(geom::Library& lib, std::vector<CellEntry>& out) {
  (void)lib;
  (void)out;
}

}  // namespace yabis::cells
