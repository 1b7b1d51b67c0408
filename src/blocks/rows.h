// Rows of row cells for blocks: each row begins and ends with a tap (an end cap, as the
// cells require), odd rows are flipped (MX) so that neighbouring rows share a rail.
#pragma once
#include <functional>
#include <vector>
#include "geom/cell.h"

namespace yabis::blocks {

struct Placed {
  const geom::Cell* cell = nullptr;
  geom::Transform xf;
};

// Places tap | body... | tap as row `r` (bottom edge at r * row height) from x = 0 and
// returns the placements in order, taps included. Body cells for which `turned` holds are
// also mirrored left-right (R180 in flipped rows, MY otherwise), so that a chain can run
// right to left in alternate rows; taps never are (their well columns must line up).
std::vector<Placed> place_row(geom::Cell& parent, const geom::Cell& tap,
                              const std::vector<const geom::Cell*>& body, int r,
                              const std::function<bool(const geom::Cell&)>& turned = {});

// Rail k lies at y = k * row height; with row 0 drawn as is, even rails are VSS.
inline bool rail_is_vdd(int k) { return k % 2 == 1; }

}  // namespace yabis::blocks
