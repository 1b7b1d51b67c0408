// LEF macros for the row cells. Pins come from the layout itself (pin-layer shapes under
// each pin text), so LEF and GDS cannot drift apart.
#pragma once
#include <ostream>
#include <vector>
#include "cells/catalog.h"

namespace yabis::views {

void write_lef(std::ostream& os, const std::vector<cells::CellEntry>& cells);

}  // namespace yabis::views
