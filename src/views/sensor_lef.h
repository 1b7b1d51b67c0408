// LEF macros (CLASS BLOCK) for the bulk sensors: VSS/VDD are the Metal1 rails along the
// bottom and top edges, every signal pin a Metal2 stub at the left or right edge, so a
// block beside the sensor wires to it without entering it.
#pragma once
#include <ostream>
#include <vector>
#include "geom/cell.h"

namespace yabis::views {

void write_sensor_lef(std::ostream& os, const std::vector<const geom::Cell*>& sensors);

}  // namespace yabis::views
