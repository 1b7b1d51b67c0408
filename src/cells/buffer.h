// Buffers yb_buf_<drive>: a minimum inverter driving an inverter of `fingers` fingers.
#pragma once
#include <string>
#include "geom/library.h"

namespace yabis::cells {

geom::Cell& draw_buffer(geom::Library& lib, const std::string& name, int fingers);

}  // namespace yabis::cells
