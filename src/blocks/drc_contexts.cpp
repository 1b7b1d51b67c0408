#include "blocks/drc_contexts.h"

#include "cells/row_cell.h"
#include "tech/row.h"

namespace yabis::blocks {
using geom::Cell;
using geom::Coord;
using geom::Orient;
using geom::Transform;

namespace {

// Places c with its prBoundary at [x, x+w] whatever the orientation; returns the next x.
Coord place(Cell& parent, const Cell& c, Coord x, Coord row_y, bool mirror_x, bool flip_row) {
  const Coord w = cells::cell_width(c);
  Orient o = Orient::R0;
  Coord dx = x, dy = row_y;
  if (mirror_x && flip_row) { o = Orient::R180; dx = x + w; dy = row_y + row::kHeight; }
  else if (mirror_x) { o = Orient::MY; dx = x + w; }
  else if (flip_row) { o = Orient::MX; dy = row_y + row::kHeight; }
  parent.add_instance(c, Transform{o, geom::Point{dx, dy}});
  return x + w;
}

}  // namespace

Cell& between_taps(geom::Library& lib, const Cell& cell, const Cell& tap) {
  Cell& ctx = lib.new_cell("ctx_" + cell.name());
  Coord x = place(ctx, tap, 0, 0, false, false);
  x = place(ctx, cell, x, 0, false, false);
  place(ctx, tap, x, 0, false, false);
  return ctx;
}

Cell& abutment_array(geom::Library& lib, const std::string& name,
                     const std::vector<const Cell*>& cells, const Cell& tap,
                     const std::vector<PairOrientation>& pairs) {
  Cell& arr = lib.new_cell(name);
  // Segments stay well inside LU.a: each is a tap and two cells.
  constexpr int kSegmentsPerRow = 8;
  int segment = 0;
  Coord x = 0;
  const int total = static_cast<int>(pairs.size() * cells.size() * cells.size());
  for (const PairOrientation& p : pairs)
    for (const Cell* a : cells)
      for (const Cell* b : cells) {
        const int row_index = segment / kSegmentsPerRow;
        const bool flip = row_index % 2 == 1;
        const Coord row_y = row_index * row::kHeight;
        // The tap turns with a pair that turns as one; beside a pair of opposite
        // orientations it stays as drawn, so that its right edge meets a mirrored cell's.
        const bool tap_mirrored = p.first_mirrored && p.second_mirrored;
        if (segment % kSegmentsPerRow == 0) x = 0;
        x = place(arr, tap, x, row_y, tap_mirrored, flip);
        x = place(arr, *a, x, row_y, p.first_mirrored, flip);
        x = place(arr, *b, x, row_y, p.second_mirrored, flip);
        ++segment;
        // Rows end in a tap as they begin (an end cap): a cell's PMOS may sit closer
        // than NW.c to its own edge, as long as a neighbour's NWell continues there.
        if (segment % kSegmentsPerRow == 0 || segment == total)
          place(arr, tap, x, row_y, tap_mirrored, flip);
      }
  return arr;
}

}  // namespace yabis::blocks
