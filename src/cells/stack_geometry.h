// Vertical placement of the NMOS and PMOS rows inside the 3.78 um frame, shared by every
// logic cell so that abutting cells line up their Activ, implant and wells identically.
#pragma once
#include "geom/units.h"
#include "tech/row.h"
#include "tech/rules.h"

namespace yabis::cells::stack {
using geom::Coord;

inline constexpr Coord kNmosW = 740;
inline constexpr Coord kPmosW = 1120;
// NMOS Activ starts where its drain strip (contact - M1.c1) keeps M1.b from the VSS rail.
inline constexpr Coord kNmosY0 = 310;
// PMOS Activ ends NW.c below the cell top (the NWell's edge when no row sits above).
inline constexpr Coord kPmosY1 = row::kHeight - rule::NW_c;
inline constexpr Coord kPmosY0 = kPmosY1 - kPmosW;
// Activ keeps half of Act.b (rounded up to the grid) from the cell edge.
inline constexpr Coord kActivEdgeMargin = 315;
// Poly contacts sit in the gap between the rows, Cnt.e from both Activ regions.
inline constexpr Coord kPolyContactY = 1620;

static_assert(kNmosY0 + kNmosW + rule::NW_d <= row::kWellEdge, "NW.d");
static_assert(row::kWellEdge + rule::NW_c <= kPmosY0, "NW.c");
static_assert(kNmosY0 + kNmosW + rule::pSD_j <= row::kWellEdge, "pSD.j");
static_assert(kPolyContactY - rule::Cnt_a / 2 - rule::Cnt_e >= kNmosY0 + kNmosW, "Cnt.e");
static_assert(kPolyContactY + rule::Cnt_a / 2 + rule::Cnt_e <= kPmosY0, "Cnt.e");

}  // namespace yabis::cells::stack
