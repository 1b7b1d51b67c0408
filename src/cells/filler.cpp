#include "cells/filler.h"

#include <string>

#include "cells/row_cell.h"

namespace yabis::cells {

geom::Cell& draw_filler(geom::Library& lib, int sites) {
  return begin_row_cell(lib, "yb_fill_" + std::to_string(sites), sites);
}

}  // namespace yabis::cells
