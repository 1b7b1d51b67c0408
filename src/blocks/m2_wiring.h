// Metal2 wiring between Metal1 pins of placed cells: a Via1 inside each pin, a horizontal
// wire at the first pin's via and, when the second pin cannot take a via at that height,
// a vertical jog over it. Apart from the flip-flops and the taps' well pins, cells draw no
// Metal2, so Metal2 is free for blocks of them (over flip-flops see via_stack.h).
#pragma once
#include <string>
#include <vector>
#include "blocks/rows.h"
#include "geom/cell.h"

namespace yabis::blocks {
using geom::Cell;
using geom::Coord;
using geom::Point;
using geom::Rect;

// A Metal1 pin and the other Metal1 around it that a Via1 landing must keep M1.b from
// (a pin narrower than the landing widens where the via sits).
struct PinAccess {
  Rect pin;
  std::vector<Rect> keepout;
};

// Pin `name` of row[i], with the Metal1 of row[i] and its neighbours as keepout.
PinAccess pin_access(const std::vector<Placed>& row, size_t i, const char* name);

// Via1 in the pin at the height nearest `y_wish` (shifted sideways by at most the landing's
// overhang) where its Metal1 landing stays within the pin's height and M1.b from the
// keepout; returns the via centre. Throws when no such place exists.
Point via_on_pin(Cell& cell, const PinAccess& pin, Coord y_wish);

// Wires Metal1 pin p to Metal1 pin q on Metal2 (horizontal at p's via, jog at q).
void connect_pins(Cell& cell, const PinAccess& p, const PinAccess& q, Coord y_wish);

// A vertical Metal2 pin over a via in Metal1 pin `pin` (long enough for M2.d), named `name`.
Rect pin_stub(Cell& cell, const PinAccess& pin, Coord y_wish, const std::string& name);

// Metal2 rectangle of width M2.a along the segment a-b (same x or same y), with M2.c1 end
// caps over vias at both ends.
Rect metal2_segment(Cell& cell, Point a, Point b);
// The same on any layer: width 2 * half_width, extended by `end` past each end point.
Rect metal_segment(Cell& cell, geom::Layer layer, Coord half_width, Coord end, Point a, Point b);

}  // namespace yabis::blocks
