// The library's cell list: what each cell is for the views (LEF class, pin directions).
#pragma once
#include <string>
#include <vector>
#include "geom/library.h"

namespace yabis::cells {

enum class CellClass { Core, WellTap, Spacer };

struct CellEntry {
  const geom::Cell* cell = nullptr;
  CellClass cls = CellClass::Core;
  std::vector<std::string> outputs;  // signal pins driven by the cell
  bool bulk_pins = true;             // VNW/VPW pins (taps carry them as Metal2 shapes)
};

// Draws every row cell into lib, in library order.
std::vector<CellEntry> build_row_cells(geom::Library& lib);

}  // namespace yabis::cells
