#include "blocks/rows.h"

#include "cells/row_cell.h"
#include "tech/row.h"

namespace yabis::blocks {
using geom::Coord;
using geom::Orient;

std::vector<Placed> place_row(geom::Cell& parent, const geom::Cell& tap,
                              const std::vector<const geom::Cell*>& body, int r,
                              const std::function<bool(const geom::Cell&)>& turned) {
  const bool flip = r % 2 == 1;
  const Coord y = r * row::kHeight;
  std::vector<const geom::Cell*> order{&tap};
  order.insert(order.end(), body.begin(), body.end());
  order.push_back(&tap);
  std::vector<Placed> out;
  Coord x = 0;
  for (size_t i = 0; i < order.size(); ++i) {
    const geom::Cell* c = order[i];
    const bool turn = i > 0 && i + 1 < order.size() && turned && turned(*c);
    const Coord w = cells::cell_width(*c);
    geom::Transform xf{flip ? (turn ? Orient::R180 : Orient::MX) : (turn ? Orient::MY : Orient::R0),
                       geom::Point{turn ? x + w : x, flip ? y + row::kHeight : y}};
    parent.add_instance(*c, xf);
    out.push_back({c, xf});
    x += w;
  }
  return out;
}

}  // namespace yabis::blocks
