#include "cells/tie.h"

#include "cells/gate_builder.h"
#include "tech/rules.h"

namespace yabis::cells {
namespace {
// Gate to contact column is 255 nm; the pad patch (M1.a wide) then touches its wire.
constexpr Coord kPadDx = 95;
}  // namespace

// yb_tiehi: NMOS diode (gate = drain = n) from VSS holds n low; the PMOS it turns on
// pulls HI to VDD.   N: VSS |n| n      P: VDD |n| HI
geom::Cell& draw_tiehi(geom::Library& lib) {
  GateBuilder b(lib, "yb_tiehi", {Segment{{"n"}, {true, true}}});
  const Coord c1 = b.col_x(0, 1);
  for (int t : {0, 1}) { b.contact(0, 0, t); b.contact(0, 1, t); }
  for (int t : {6, 7, 8}) { b.contact(0, 0, t); b.contact(0, 1, t); }
  b.to_rail(0, 0, 1);
  b.to_rail(0, 0, 6);
  // The pad's Metal1 abuts column 1's wire: no notch below M1.b between them.
  b.poly_contact(0, 0, 3, kPadDx);
  b.wire({at(c1, 0), at(c1, 3), at(b.gate_x(0, 0) + kPadDx, 3)});
  b.column_pin("HI", c1, 6, 8);
  return b.cell();
}

// yb_tielo: PMOS diode (gate = drain = n) from VDD holds n high; the NMOS it turns on
// pulls LO to VSS.   N: VSS |n| LO      P: VDD |n| n
geom::Cell& draw_tielo(geom::Library& lib) {
  GateBuilder b(lib, "yb_tielo", {Segment{{"n"}, {true, true}}});
  const Coord c1 = b.col_x(0, 1), h = rule::M1_a / 2;
  for (int t : {0, 1}) { b.contact(0, 0, t); b.contact(0, 1, t); }
  for (int t : {6, 7, 8}) { b.contact(0, 0, t); b.contact(0, 1, t); }
  b.to_rail(0, 0, 1);
  b.to_rail(0, 0, 6);
  b.poly_contact(0, 0, 4, kPadDx);
  b.wire({at(c1, 8), at(c1, 4), at(b.gate_x(0, 0) + kPadDx, 4)});
  // LO reaches down to M1.b above the VSS rail for M1.d.
  b.pin("LO", Rect(c1 - h, rule::M1_b + 150, c1 + h, GateBuilder::track(1) + h));
  return b.cell();
}

}  // namespace yabis::cells
