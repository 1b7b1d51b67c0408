// A library that exercises every record the GDS writer emits, for the GDS tests:
// rects, L and 45-degree polygons, odd/even-length texts, negative coordinates, SREFs in
// all 8 orients, AREFs (2-D, one column, one row, negative pitch), nesting, an empty cell
// and an unreferenced second top cell.
#pragma once

#include <memory>

#include "geom/library.h"

namespace yabis_test {

constexpr yabis::geom::Layer kActiv{1, 0};
constexpr yabis::geom::Layer kGatPoly{5, 0};
constexpr yabis::geom::Layer kMetal1{8, 0};
constexpr yabis::geom::Layer kMetal1Text{8, 25};
constexpr yabis::geom::Layer kMetal2{10, 0};
constexpr yabis::geom::Layer kMetal2Text{10, 25};

std::unique_ptr<yabis::geom::Library> make_sample_library();

}  // namespace yabis_test
