#include "cells/buffer.h"

#include <vector>

#include "cells/gate_builder.h"
#include "tech/rules.h"

namespace yabis::cells {

// Euler path: N: n |A| VSS |n| X |n| VSS ...   P: n |A| VDD |n| X |n| VDD ...
// The inner node n leaves column 0 on tracks 2 and 5 and crosses the channel in column 1,
// whose rail contacts stay over the Activ rows; that keeps the channel around gate A free
// for A's pin.
geom::Cell& draw_buffer(geom::Library& lib, const std::string& name, int fingers) {
  std::vector<std::string> gates{"A"};
  for (int f = 0; f < fingers; ++f) gates.push_back("n");
  GateBuilder b(lib, name, {Segment{gates, std::vector<bool>(gates.size() + 1, true)}});
  const int last = fingers + 1;  // last diffusion column
  const Coord c0 = b.col_x(0, 0), c1 = b.col_x(0, 1);
  // Node n: first stage drains, then the loop through column 1.
  for (int t : {0, 1, 6, 7, 8}) b.contact(0, 0, t);
  b.wire({at(c0, 0), at(c0, 2), at(c1, 2), at(c1, 5), at(c0, 5), at(c0, 8)});
  // Rails on odd columns, output X on even columns >= 2.
  for (int c = 1; c <= last; c += 2) {
    for (int t : {0, 1, 6, 7, 8}) b.contact(0, c, t);
    b.to_rail(0, c, 1);
    b.to_rail(0, c, 6);
  }
  for (int c = 2; c <= last; c += 2) {
    for (int t : {0, 1, 6, 7, 8}) b.contact(0, c, t);
    if (c == 2) b.column_pin("X", b.col_x(0, c), 0, 8);
    else b.wire({at(b.col_x(0, c), 0), at(b.col_x(0, c), 8)});
  }
  if (fingers > 1) b.wire({at(b.col_x(0, 2), 4), at(b.col_x(0, 2 * (fingers / 2)), 4)});
  // n drives the output gates: a pad Gat.b clear of gate A, touching column 1's wire.
  const Coord pad_x = c1 + 140;
  b.poly_contact_y(0, 1, GateBuilder::track(3), pad_x - b.gate_x(0, 1));
  if (fingers > 1) b.poly_bar(0, 1, fingers, GateBuilder::track(3));
  // A: between the n wires on tracks 2 and 5 (M1.b), 0.2 x 0.5 um for M1.d.
  const Coord ax = b.gate_x(0, 0) - 110, ay = 1750;
  b.poly_contact_y(0, 0, ay, -110);
  b.pin("A", Rect(ax - 100, ay - 250, ax + 100, ay + 250));
  return b.cell();
}

}  // namespace yabis::cells
