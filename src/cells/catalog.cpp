#include "cells/catalog.h"

#include "cells/and_or.h"
#include "cells/buffer.h"
#include "cells/decap.h"
#include "cells/complex_gates.h"
#include "cells/filler.h"
#include "cells/flops.h"
#include "cells/inverter.h"
#include "cells/nand.h"
#include "cells/nand_nor_2.h"
#include "cells/nor.h"
#include "cells/pin_nets.h"
#include "cells/tie.h"
#include "cells/tap.h"

namespace yabis::cells {

std::vector<CellEntry> build_row_cells(geom::Library& lib) {
  std::vector<CellEntry> out;
  out.push_back({&draw_inverter(lib, "yb_inv_1", 1), CellClass::Core, {"Y"}});
  out.push_back({&draw_inverter(lib, "yb_inv_2", 2), CellClass::Core, {"Y"}});
  out.push_back({&draw_inverter(lib, "yb_inv_4", 4), CellClass::Core, {"Y"}});
  out.push_back({&draw_buffer(lib, "yb_buf_1", 1), CellClass::Core, {"X"}});
  out.push_back({&draw_buffer(lib, "yb_buf_2", 2), CellClass::Core, {"X"}});
  out.push_back({&draw_buffer(lib, "yb_buf_4", 4), CellClass::Core, {"X"}});
  out.push_back({&draw_nand2_1(lib), CellClass::Core, {"Y"}});
  out.push_back({&draw_nand3_1(lib), CellClass::Core, {"Y"}});
  out.push_back({&draw_nand2_2(lib), CellClass::Core, {"Y"}});
  out.push_back({&draw_nor2_1(lib), CellClass::Core, {"Y"}});
  out.push_back({&draw_nor2_2(lib), CellClass::Core, {"Y"}});
  out.push_back({&draw_nor3_1(lib), CellClass::Core, {"Y"}});
  out.push_back({&draw_and2_1(lib), CellClass::Core, {"X"}});
  out.push_back({&draw_or2_1(lib), CellClass::Core, {"X"}});
  out.push_back({&draw_tiehi(lib), CellClass::Core, {"HI"}});
  out.push_back({&draw_tielo(lib), CellClass::Core, {"LO"}});
  add_complex_cells(lib, out);
  add_flop_cells(lib, out);
  out.push_back({&draw_tap(lib), CellClass::WellTap, {}});
  for (int sites : {1, 2, 4, 8})
    out.push_back({&draw_filler(lib, sites), CellClass::Spacer, {}, false});
  for (int sites : {4, 8}) out.push_back({&draw_decap(lib, sites), CellClass::Spacer, {}});
  // Pins cover their whole net on their metal (the LEF pins then do, without OBS over them).
  for (const auto& e : out) {
    fill_column_notches(*lib.find(e.cell->name()));
    extend_pins_to_nets(*lib.find(e.cell->name()));
  }
  return out;
}

}  // namespace yabis::cells
