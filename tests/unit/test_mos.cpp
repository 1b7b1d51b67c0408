// The MOS primitive: widths from the front-end rules, contact counts, rejected specs.
#include <stdexcept>

#include "../geom/check.h"
#include "devices/mos.h"
#include "tech/layers.h"
#include "tech/rules.h"

using namespace yabis;
using devices::MosSpec;
using devices::MosType;

int main() {
  // One finger: Cnt.c + Cnt.a + Cnt.f on both sides of a 130 nm gate.
  MosSpec one{MosType::N, 740, 130, {true, true}};
  CHECK_EQ(devices::mos_width(one), 2 * (70 + 160 + 110) + 130);
  // Series stack: the uncontacted column is only Gat.b wide.
  MosSpec stack{MosType::N, 740, 130, {true, false, true}};
  CHECK_EQ(devices::mos_width(stack), 2 * 340 + 2 * 130 + rule::Gat_b);
  const MosSpec no_gate{MosType::N, 740, 130, {true}};
  const MosSpec open_edge{MosType::N, 740, 130, {false, true}};
  const MosSpec narrow{MosType::N, 100, 130, {true, true}};
  CHECK_THROWS(devices::mos_width(no_gate), std::invalid_argument);
  CHECK_THROWS(devices::mos_width(open_edge), std::invalid_argument);

  geom::Cell c("m");
  const auto g = devices::draw_mos(c, one, 100, 200);
  CHECK_EQ(g.activ.width(), devices::mos_width(one));
  CHECK_EQ(g.gates.size(), 1u);
  // Gat.c end caps above and below Activ.
  CHECK_EQ(g.gates[0].y0, 200 - rule::Gat_c);
  CHECK_EQ(g.gates[0].y1, 200 + 740 + rule::Gat_c);
  // W = 0.74 um holds two contacts per column at Cnt.b.
  CHECK_EQ(c.flat_rects(tech::Cont).size(), 4u);
  for (const auto& r : c.flat_rects(tech::Cont)) {
    CHECK_EQ(r.width(), rule::Cnt_a);
    CHECK(r.y0 - g.activ.y0 >= rule::Cnt_c);
    CHECK(g.activ.y1 - r.y1 >= rule::Cnt_c);
    // Cnt.f: contact keeps its distance from the gate.
    CHECK(r.x1 <= g.gates[0].x0 - rule::Cnt_f || r.x0 >= g.gates[0].x1 + rule::Cnt_f);
  }
  CHECK_THROWS((devices::draw_mos(c, narrow, 0, 0)), std::invalid_argument);
  return yabis_test::report("test_mos");
}
