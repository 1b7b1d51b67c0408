// LEF macros (CLASS BLOCK) for the structures, so the chip top can place and wire them.
// Pins are the block's own top-level Metal2 pin shapes with their texts; every other
// Metal1/Metal2 shape inside is an obstruction.
#pragma once
#include <ostream>
#include <string>
#include <vector>
#include "geom/cell.h"

namespace yabis::views {

void write_block_lef(std::ostream& os, const std::vector<const geom::Cell*>& blocks);

// Adds one more macro to a LEF file that write_block_lef wrote (before its END LIBRARY);
// throws std::runtime_error when the file has no END LIBRARY line.
void append_block_lef(const std::string& path, const geom::Cell& block);

}  // namespace yabis::views
