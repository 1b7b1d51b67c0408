#include "blocks/rows.h"

#include "cells/row_cell.h"
#include "tech/row.h"

namespace yabis::blocks {
using geom::Coord;
using geom::Orient;

std::vector<Placed> place_row(geom::Cell& parent, const geom::Cell& tap,
                              const std::vector<const geom::Cell*>& body, int r) {
  const bool flip = r % 2 == 1;
  const Coord y = r * row::kHeight;
  std::vector<const geom::Cell*> order{&tap};
  order.insert(order.end(), body.begin(), body.end());
  order.push_back(&tap);
  std::vector<Placed> out;
  Coord x = 0;
  for (const geom::Cell* c : order) {
    geom::Transform xf{flip ? Orient::MX : Orient::R0,
                       geom::Point{x, flip ? y + row::kHeight : y}};
    parent.add_instance(*c, xf);
    out.push_back({c, xf});
    x += cells::cell_width(*c);
  }
  return out;
}

}  // namespace yabis::blocks
