#include "cells/complex_gates.h"

namespace yabis::cells {

void add_complex_cells(geom::Library& lib, std::vector<CellEntry>& out) {
  (void)lib;
  (void)out;
}

}  // namespace yabis::cells
