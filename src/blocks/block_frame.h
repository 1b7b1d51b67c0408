// What surrounds the rows of a block: supply straps and, either an isolated p-well
// (nBuLay under an NWell ring, wells brought out as VNW/VPW, a substrate tie ring to VSS),
// or wells tied to the rails (the plain reference copy).
#pragma once
#include <vector>
#include "blocks/rows.h"
#include "geom/cell.h"

namespace yabis::blocks {

enum class Wells { Isolated, TiedToRails };

// The rows as placed from (0, 0): `rows` rows of `width`; every row's placements in order
// (each begins and ends with a tap).
struct BlockCore {
  int rows = 0;
  geom::Coord width = 0;
  std::vector<std::vector<Placed>> placed;
  // Room below and above the rows for the block's own pins (plain wells only); the frame's
  // margin when smaller.
  geom::Coord pin_margin = 0;
};

// Draws the frame around the core into `block`: VDD strap (Metal2, left) and VSS strap
// (Metal2, right) joining every rail, the wells as `wells` says, the pins VDD, VSS (and
// VNW, VPW when isolated) and the prBoundary; then moves the whole block so that the
// prBoundary's lower-left corner is at (0, 0), as LEF expects. Returns the prBoundary.
geom::Rect finish_block(geom::Cell& block, const BlockCore& core, Wells wells);

}  // namespace yabis::blocks
