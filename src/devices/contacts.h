// Contacts and vias: diffusion contact columns, poly contacts, Via1 stacks.
#pragma once
#include "geom/cell.h"

namespace yabis::devices {
using geom::Cell;
using geom::Coord;
using geom::Point;
using geom::Rect;

// As many Cont as fit (Cnt.b pitch, Cnt.c enclosure) in a column starting at x = cx0
// inside Activ from y0 to y1; Metal1 strip over them with M1.c1 end caps. Returns the strip.
Rect draw_contact_column(Cell& cell, Coord cx0, Coord y0, Coord y1);

// GatPoly pad with one Cont (Cnt.d enclosure) and a Metal1 pad around it, centred at c.
// Returns the GatPoly pad.
Rect draw_poly_contact(Cell& cell, Point c);

// One Via1 centred at c with the M1.c1/M2.c1 end caps along y; returns the Metal1 landing.
Rect draw_via1(Cell& cell, Point c);

}  // namespace yabis::devices
