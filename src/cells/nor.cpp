#include "cells/nor.h"

#include "cells/gate_builder.h"

namespace yabis::cells {

// yb_nor2_1, the nand2 mirrored between the rows:
//   N: Y |A| VSS |B| Y        P: VDD |A| (shared) |B| Y
geom::Cell& draw_nor2_1(geom::Library& lib) {
  GateBuilder b(lib, "yb_nor2_1", {Segment{{"A", "B"}, {true, true, true}}});
  const Coord c0 = b.col_x(0, 0), c2 = b.col_x(0, 2);
  for (int t : {0, 1}) { b.contact(0, 0, t); b.contact(0, 2, t); }
  b.contact(0, 1, 0);
  b.to_rail(0, 1, 0);
  for (int t : {6, 7, 8}) { b.contact(0, 0, t); b.contact(0, 2, t); }
  b.to_rail(0, 0, 6);
  // Y: both NMOS drains joined on track 1 (over VSS's contact on track 0), up to the PMOS.
  b.wire({at(c0, 0), at(c0, 1), at(c2, 1)});
  b.column_pin("Y", c2, 0, 8);
  b.input_pin("A", 0, 0, 3, -120);
  b.input_pin("B", 0, 1, 3, -100, Stripe::Both, Widen::Left);
  return b.cell();
}

// yb_nor3_1:  N: Y |A| VSS |B| Y |C| VSS     P: VDD |A| - |B| - |C| Y
geom::Cell& draw_nor3_1(geom::Library& lib) {
  GateBuilder b(lib, "yb_nor3_1", {Segment{{"A", "B", "C"}, {true, true, true, true}}});
  const Coord c0 = b.col_x(0, 0), c3 = b.col_x(0, 3);
  for (int t : {0, 1}) { b.contact(0, 0, t); b.contact(0, 2, t); }
  for (int c : {1, 3}) { b.contact(0, c, 0); b.to_rail(0, c, 0); }
  for (int t : {6, 7, 8}) { b.contact(0, 0, t); b.contact(0, 3, t); }
  b.to_rail(0, 0, 6);
  // Y: NMOS drains on track 1 (over the VSS contacts on track 0), up column 3.
  b.wire({at(c0, 0), at(c0, 1), at(c3, 1)});
  b.wire({at(b.col_x(0, 2), 0), at(b.col_x(0, 2), 1)});
  b.column_pin("Y", c3, 1, 8);
  // Pads spread for Gat.b between neighbours and M1.b to the Y column.
  b.input_pin("A", 0, 0, 3, -120);
  b.input_pin("B", 0, 1, 3, -60, Stripe::Both, Widen::None, Reach::NextTrack);
  b.input_pin("C", 0, 2, 3, -90, Stripe::Both, Widen::Left);
  return b.cell();
}

}  // namespace yabis::cells
