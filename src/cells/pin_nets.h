// A pin is all the metal of its net, not just the shape under its text: the router may land
// a via anywhere on it, and metal of the pin's own net must not be reported as an obstruction
// (an OBS beside a pin hides it from the router, DRT-0073).
#pragma once
#include <vector>

#include "geom/cell.h"

namespace yabis::cells {

// Rectangles of `rects` connected to the one(s) holding `seed`: overlapping or sharing an
// edge of positive length (corner-only contact does not connect, as in the DRC/LVS decks).
std::vector<geom::Rect> connected_rects(const std::vector<geom::Rect>& rects, geom::Point seed);

// Fills the gap between two Metal1 rectangles of the same x extent stacked at most M1.b
// apart when a third Metal1 rectangle bridges them (one net: contact patches on a column
// wire). A router's Via1 landing between two such patches would leave a notch narrower than
// M1.b, so it found no access point there (DRT-0073 on yb_tiehi's HI column).
void fill_column_notches(geom::Cell& cell);

// Copies every Metal1/Metal2 rectangle connected to a pin text onto the pin layer, so the
// pin shape (and the LEF pin written from it) is the pin's whole net on that metal.
void extend_pins_to_nets(geom::Cell& cell);

}  // namespace yabis::cells
