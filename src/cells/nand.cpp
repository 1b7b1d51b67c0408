#include "cells/nand.h"

#include "cells/gate_builder.h"
#include "tech/rules.h"

namespace yabis::cells {

// yb_nand2_1. Euler path, left to right:
//   N: VSS |A| (shared) |B| Y        P: Y |A| VDD |B| Y
geom::Cell& draw_nand2_1(geom::Library& lib) {
  // The middle column is contacted on the PMOS side only; it keeps contact width on both rows.
  GateBuilder b(lib, "yb_nand2_1", {Segment{{"A", "B"}, {true, true, true}}});
  const Coord c0 = b.col_x(0, 0), c2 = b.col_x(0, 2);
  for (int t : {0, 1}) { b.contact(0, 0, t); b.contact(0, 2, t); }
  b.to_rail(0, 0, 1);
  for (int t : {6, 7, 8}) { b.contact(0, 0, t); b.contact(0, 2, t); }
  for (int t : {7, 8}) b.contact(0, 1, t);
  b.to_rail(0, 1, 7);
  // Y: both PMOS drains joined on track 6 (under VDD's contacts), down to the NMOS drain.
  b.wire({at(c0, 8), at(c0, 6), at(c2, 6)});
  b.column_pin("Y", c2, 0, 8);
  // Poly contacts pushed left, clear of the Y column (M1.b) and of gate A (Gat.b).
  b.input_pin("A", 0, 0, 3, -120);
  b.input_pin("B", 0, 1, 3, -100, Stripe::Both, Widen::Left);
  return b.cell();
}

// yb_nand3_1:  N: VSS |A| - |B| - |C| Y     P: Y |A| VDD |B| Y |C| VDD
geom::Cell& draw_nand3_1(geom::Library& lib) {
  GateBuilder b(lib, "yb_nand3_1", {Segment{{"A", "B", "C"}, {true, true, true, true}}});
  const Coord c0 = b.col_x(0, 0), c3 = b.col_x(0, 3);
  for (int t : {0, 1}) { b.contact(0, 0, t); b.contact(0, 3, t); }
  b.to_rail(0, 0, 1);
  for (int t : {6, 7, 8}) { b.contact(0, 0, t); b.contact(0, 2, t); }
  for (int c : {1, 3})
    for (int t : {7, 8}) b.contact(0, c, t);
  b.to_rail(0, 1, 7);
  b.to_rail(0, 3, 7);
  // Y: PMOS drains on track 6 (under the VDD contacts), down column 3 to the NMOS drain.
  b.wire({at(c0, 8), at(c0, 6), at(c3, 6)});
  b.wire({at(b.col_x(0, 2), 6), at(b.col_x(0, 2), 8)});
  b.column_pin("Y", c3, 0, 6);
  b.input_pin("A", 0, 0, 3, -120);
  b.input_pin("B", 0, 1, 3, -60, Stripe::Both, Widen::None, Reach::NextTrack);
  b.input_pin("C", 0, 2, 3, -90, Stripe::Both, Widen::Left);
  return b.cell();
}

}  // namespace yabis::cells
