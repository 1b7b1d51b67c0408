#include "cells/nand_nor_2.h"

#include "cells/gate_builder.h"
#include "tech/layers.h"
#include "tech/rules.h"

namespace yabis::cells {
namespace {

// Gates B A A B: A's two fingers share one poly bar, B's outer fingers meet over Metal1.
//   NAND N: Y|B|-|A|VSS|A|-|B|Y      P: Y|B|VDD|A|Y|A|VDD|B|Y
//   NOR  N: Y|B|VSS|A|Y|A|VSS|B|Y    P: Y|B|-|A|VDD|A|-|B|Y
// The series row ("-": uncontacted diffusion, one per stack) has contacts at 0, 2, 4 only; the
// parallel row rails at columns 1 and 3 on its outer track(s), Y crossing them on the inner.
// `nor` mirrors the rows: N tracks 0,1 <-> P tracks 8..6.
Cell& draw_2_2(geom::Library& lib, const std::string& name, bool nor) {
  GateBuilder b(lib, name, {Segment{{"B", "A", "A", "B"}, std::vector<bool>(5, true)}});
  const auto cx = [&](int c) { return b.col_x(0, c); };
  // Series row: Y at 0 and 4 (all tracks), the rail at 2 (outer tracks, Y passes inside).
  const std::vector<int> ser = nor ? std::vector<int>{6, 7, 8} : std::vector<int>{0, 1};
  const std::vector<int> par_outer = nor ? std::vector<int>{0} : std::vector<int>{7, 8};
  const int ser_inner = nor ? 6 : 1, par_inner = nor ? 1 : 6;
  const std::vector<int> ser_outer = nor ? std::vector<int>{7, 8} : std::vector<int>{0};
  for (int c : {0, 4})
    for (int t : ser) b.contact(0, c, t);
  for (int t : ser_outer) b.contact(0, 2, t);
  b.to_rail(0, 2, ser_outer.front());
  // Parallel row: Y at 0, 2, 4 (all tracks), rails at 1 and 3 (outer tracks only).
  for (int c : {0, 2, 4}) {
    const std::vector<int> all = nor ? std::vector<int>{0, 1} : std::vector<int>{6, 7, 8};
    for (int t : all) b.contact(0, c, t);
    b.wire({at(cx(c), all.front()), at(cx(c), all.back())});
  }
  for (int c : {1, 3}) {
    for (int t : par_outer) b.contact(0, c, t);
    b.to_rail(0, c, par_outer.front());
  }
  for (int c : {0, 4}) b.wire({at(cx(c), ser.front()), at(cx(c), ser.back())});
  // Y: each row's inner track from column 0 to 4, joined by column 4 (the pin).
  b.wire({at(cx(0), ser_inner), at(cx(4), ser_inner)});
  b.wire({at(cx(0), par_inner), at(cx(4), par_inner)});
  b.column_pin("Y", cx(4), 1, 6);
  // A: one poly bar over gates 1-2 with a flat pad midway on track 4, the pin rising from it
  // (room for a Via1 landing below the parallel row's inner track).
  const Coord mid = (b.gate_x(0, 1) + b.gate_x(0, 2)) / 2;
  const Coord ya = GateBuilder::track(4);
  b.poly_bar(0, 1, 2, ya);
  const Rect pa = b.flat_poly_contact(0, 1, 4, mid - b.gate_x(0, 1));
  const Coord land = rule::V1_a + 2 * rule::V1_c;
  b.pin("A", Rect(mid - land / 2, pa.y0, mid + land / 2,
                  GateBuilder::track(6) - rule::M1_a / 2 - rule::M1_b));
  // B: pads on gates 0 and 3 (track 3), joined along track 3 below A's pad. The right pad
  // keeps M1.b from the Y column; its Metal1 is capped along y (narrow), so its poly stays
  // Gat.b from gate 2.
  const Coord yb = GateBuilder::track(3);
  const Rect p0 = b.flat_poly_contact(0, 0, 3, -60);
  const Coord x3 = cx(4) - rule::M1_a - rule::M1_b;
  b.poly_contact(0, 3, 3, x3 - b.gate_x(0, 3));
  b.pin("B", Rect(p0.x0, yb - rule::M1_a / 2, x3 + rule::M1_a / 2, yb + rule::M1_a / 2));
  return b.cell();
}

}  // namespace

geom::Cell& draw_nand2_2(geom::Library& lib) { return draw_2_2(lib, "yb_nand2_2", false); }
geom::Cell& draw_nor2_2(geom::Library& lib) { return draw_2_2(lib, "yb_nor2_2", true); }

}  // namespace yabis::cells
