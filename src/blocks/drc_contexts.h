// Placements in which row cells are DRC-checked: tapless cells are only legal within LU.a
// of a tap, and abutment faults only show beside neighbours.
#pragma once
#include <string>
#include <vector>
#include "geom/library.h"

namespace yabis::blocks {

// "ctx_<cell>": tap | cell | tap on one row.
geom::Cell& between_taps(geom::Library& lib, const geom::Cell& cell, const geom::Cell& tap);

// The orientation of each cell of a pair: mirrored means MY (R180 in a flipped row).
struct PairOrientation {
  bool first_mirrored = false;
  bool second_mirrored = false;
};

// Both cells as drawn, then both mirrored: a right edge meets a left edge.
inline const std::vector<PairOrientation> kSameOrientation{{false, false}, {true, true}};
// One cell mirrored: a right edge meets a right edge, and a left edge a left edge. The LEF's
// SYMMETRY X Y lets a placer do this, so every edge must be checked against both of another's.
inline const std::vector<PairOrientation> kOppositeOrientation{{false, true}, {true, false}};

// `name`: every ordered pair (a, b) of cells, once for each orientation in `pairs`, as a
// segment tap | a | b on one row, each prBoundary abutted on the next; rows alternate R0 and
// MX so that flipped rows share rails, and a tap ends each row.
geom::Cell& abutment_array(geom::Library& lib, const std::string& name,
                           const std::vector<const geom::Cell*>& cells, const geom::Cell& tap,
                           const std::vector<PairOrientation>& pairs);

}  // namespace yabis::blocks
