#include "cells/and_or.h"

#include "cells/gate_builder.h"

namespace yabis::cells {
namespace {

// Shared shape of both cells, gates A, B, n over four columns. The first stage's output n
// sits in column 0 on one row and column 1 on the other; it crosses the channel in
// column 2 (a rail column, whose contacts stay over the Activ rows), joined on tracks 2
// and 5, so pins A and B keep the middle of the channel. n's pad touches column 2's wire.
struct TwoStage {
  bool and_gate;  // true: N series (nand), false: P series (nor)
};

geom::Cell& draw_two_stage(geom::Library& lib, const char* name, TwoStage s) {
  GateBuilder b(lib, name, {Segment{{"A", "B", "n"}, {true, true, true, true}}});
  const Coord c0 = b.col_x(0, 0), c1 = b.col_x(0, 1), c2 = b.col_x(0, 2), c3 = b.col_x(0, 3);
  const int rail_n = 1, rail_p = 6;
  // Column 2: VSS below, VDD above (the inverter's sources).
  for (int t : {0, 1}) b.contact(0, 2, t);
  for (int t : {6, 7, 8}) b.contact(0, 2, t);
  b.to_rail(0, 2, rail_n);
  b.to_rail(0, 2, rail_p);
  // Column 3: output X.
  for (int t : {0, 1, 6, 7, 8}) b.contact(0, 3, t);
  b.column_pin("X", c3, 0, 8);
  if (s.and_gate) {
    // N: n |A| - |B| VSS |n| X      P: VDD |A| n |B| VDD |n| X
    for (int t : {0, 1}) b.contact(0, 0, t);
    for (int t : {6, 7, 8}) { b.contact(0, 0, t); b.contact(0, 1, t); }
    b.to_rail(0, 0, rail_p);
    b.wire({at(c0, 0), at(c0, 2), at(c2, 2), at(c2, 5), at(c1, 5), at(c1, 8)});
  } else {
    // N: VSS |A| n |B| VSS |n| X    P: n |A| - |B| VDD |n| X
    for (int t : {0, 1}) { b.contact(0, 0, t); b.contact(0, 1, t); }
    for (int t : {6, 7, 8}) b.contact(0, 0, t);
    b.to_rail(0, 0, rail_n);
    b.wire({at(c0, 8), at(c0, 5), at(c2, 5), at(c2, 2), at(c1, 2), at(c1, 0)});
  }
  // n's pad: Gat.b clear of gate B's stripe, overlapping column 2's wire.
  b.poly_contact_y(0, 2, GateBuilder::track(3), c2 + 140 - b.gate_x(0, 2));
  // A and B: 0.2 x 0.5 um bars between the n wires on tracks 2 and 5 (M1.b, M1.d); B's
  // bar keeps M1.b from column 2's wire, its pad Gat.b from gate A.
  const Coord y = 1750;
  const Coord ax = b.gate_x(0, 0) - 80, bx = b.gate_x(0, 1) - 110;
  b.poly_contact_y(0, 0, y, -80);
  b.poly_contact_y(0, 1, y, -110);
  b.pin("A", Rect(ax - 100, y - 250, ax + 100, y + 250));
  b.pin("B", Rect(bx - 100, y - 250, bx + 100, y + 250));
  return b.cell();
}

}  // namespace

geom::Cell& draw_and2_1(geom::Library& lib) { return draw_two_stage(lib, "yb_and2_1", {true}); }
geom::Cell& draw_or2_1(geom::Library& lib) { return draw_two_stage(lib, "yb_or2_1", {false}); }

}  // namespace yabis::cells
