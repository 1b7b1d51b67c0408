#include "cells/catalog.h"

#include "cells/complex_gates.h"
#include "cells/filler.h"
#include "cells/flops.h"
#include "cells/inverter.h"
#include "cells/nand.h"
#include "cells/tap.h"

namespace yabis::cells {

std::vector<CellEntry> build_row_cells(geom::Library& lib) {
  std::vector<CellEntry> out;
  out.push_back({&draw_inverter(lib, "yb_inv_1", 1), CellClass::Core, {"Y"}});
  out.push_back({&draw_nand2_1(lib), CellClass::Core, {"Y"}});
  add_complex_cells(lib, out);
  add_flop_cells(lib, out);
  out.push_back({&draw_tap(lib), CellClass::WellTap, {}});
  out.push_back({&draw_filler(lib, 1), CellClass::Spacer, {}, false});
  return out;
}

}  // namespace yabis::cells
