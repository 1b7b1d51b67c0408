// Row-cell frame shared with the kit's OpenROAD platform (CoreSite 0.48 x 3.78 um), so the
// platform's rows, tracks and PDN apply unchanged.
#pragma once
#include "geom/units.h"

namespace yabis::row {
using geom::Coord;

inline constexpr Coord kSite = 480;
inline constexpr Coord kHeight = 3780;
// Rails are centred on the cell edges so that flipped rows share them. 290 nm stays below
// M1.e's 0.3 um wide-line threshold, keeping the plain M1.b space to the cell's own wiring.
inline constexpr Coord kRailHalf = 145;
// NWell and the P+ implant cover the upper half; the lower half is p-well.
inline constexpr Coord kWellEdge = 1890;

inline constexpr Coord sites(int n) { return n * kSite; }

}  // namespace yabis::row
