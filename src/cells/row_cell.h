// The frame every row cell shares: prBoundary, VDD/VSS rails, the NWell/p-well split, and
// pins drawn as the kit's LVS and Magic read them (shape on the pin layer + text on .text).
#pragma once
#include <string>
#include "geom/cell.h"
#include "geom/library.h"

namespace yabis::cells {
using geom::Cell;
using geom::Coord;
using geom::Layer;
using geom::Library;
using geom::Point;
using geom::Rect;

// Which pieces of the well/implant frame a cell draws. A tap cell leaves the top implant
// open so that its ntap is N+.
struct FrameOptions {
  bool p_implant_top = true;
};

Cell& begin_row_cell(Library& lib, const std::string& name, int sites,
                     FrameOptions opt = {});
// The same frame drawn into an existing cell.
void draw_row_frame(Cell& cell, int sites, FrameOptions opt = {});

// Metal1 shape that is also pin `name` (drawing + pin layer + text at the centre).
void add_metal1_pin(Cell& cell, const Rect& r, const std::string& name);
void add_metal2_pin(Cell& cell, const Rect& r, const std::string& name);

// Width of a row cell from its prBoundary.
Coord cell_width(const Cell& cell);

}  // namespace yabis::cells
