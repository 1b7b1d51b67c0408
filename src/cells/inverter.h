// Inverters yb_inv_<drive>: parallel fingers of one NMOS (0.74/0.13) and one PMOS (1.12/0.13).
#pragma once
#include <string>
#include "geom/library.h"

namespace yabis::cells {

geom::Cell& draw_inverter(geom::Library& lib, const std::string& name, int fingers);

}  // namespace yabis::cells
