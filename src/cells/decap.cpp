#include "cells/decap.h"

#include <string>
#include <vector>

#include "cells/gate_builder.h"

namespace yabis::cells {

// Gates joined by one poly bar and tied to a VDD column; NMOS sources/drains on VSS make
// the capacitance, PMOS sources/drains sit on VDD (their gates see no voltage).
geom::Cell& draw_decap(geom::Library& lib, int sites) {
  // As many gates as fit the width: two edge columns, contacted inner columns.
  const int gates = sites >= 8 ? 6 : 2;
  GateBuilder b(lib, "yb_decap_" + std::to_string(sites),
                {Segment{std::vector<std::string>(gates, "VDD"),
                         std::vector<bool>(gates + 1, true)}});
  for (int c = 0; c <= gates; ++c) {
    for (int t : {0, 1, 6, 7, 8}) b.contact(0, c, t);
    b.to_rail(0, c, 1);
    b.to_rail(0, c, 6);
  }
  // One contact inside the bar, under column 1's VDD wire.
  b.poly_bar(0, 0, gates - 1, GateBuilder::track(4));
  b.poly_contact(0, 0, 4, b.col_x(0, 1) - b.gate_x(0, 0));
  b.wire({at(b.col_x(0, 1), 4), at(b.col_x(0, 1), 6)});
  return b.cell();
}

}  // namespace yabis::cells
