// Structures (issue 5): pins, boundary at the origin, the isolation layers where they belong,
// and the Metal2 wiring helpers' edge cases.
#include <set>
#include <stdexcept>
#include <string>

#include "../geom/check.h"
#include "blocks/m2_wiring.h"
#include "blocks/shift_register.h"
#include "blocks/via_stack.h"
#include "blocks/structures.h"
#include "cells/catalog.h"
#include "tech/layers.h"
#include "tech/rules.h"

using namespace yabis;
using geom::Rect;

static std::set<std::string> top_pins(const geom::Cell& c) {
  std::set<std::string> s;
  for (const auto& l : c.labels())
    if (l.layer == tech::Metal2_text) s.insert(l.text);
  return s;
}

static Rect boundary(const geom::Cell& c) {
  for (const auto& s : c.shapes())
    if (s.layer == tech::prBoundary) return s.poly.bbox();
  return Rect();
}

int main() {
  geom::Library lib("t");
  cells::build_row_cells(lib);
  const auto& iso = blocks::inverter_chains(lib, blocks::Wells::Isolated);
  const auto& plain = blocks::inverter_chains(lib, blocks::Wells::TiedToRails);
  const auto& ring = blocks::ring_oscillator(lib);
  const auto& sreg = blocks::shift_register(lib);

  std::set<std::string> chain_pins{"VDD", "VSS"};
  for (int k = 0; k < blocks::kChains; ++k) {
    chain_pins.insert("IN" + std::to_string(k));
    chain_pins.insert("OUT" + std::to_string(k));
  }
  CHECK(top_pins(plain) == chain_pins);
  chain_pins.insert("VNW");
  chain_pins.insert("VPW");
  CHECK(top_pins(iso) == chain_pins);
  CHECK(top_pins(ring) == (std::set<std::string>{"EN", "OUT", "VDD", "VSS", "VNW", "VPW"}));

  CHECK(top_pins(sreg) == (std::set<std::string>{"CLK", "D", "Q", "RESET_B", "VDD", "VSS"}));
  // The shift register: kShiftStages flip-flops and one clock buffer a row pair, plain wells.
  int flops = 0, bufs = 0;
  for (const auto& inst : sreg.instances()) {
    flops += inst.cell->name() == "yb_dfrrq_1";
    bufs += inst.cell->name() == "yb_buf_4";
  }
  CHECK(flops == blocks::kShiftStages);
  CHECK(bufs == blocks::kShiftRows / 2);
  CHECK(sreg.flat_rects(tech::nBuLay).empty());
  CHECK(!sreg.flat_rects(tech::Metal3).empty());

  // Every structure's boundary starts at the origin and holds all its shapes (LEF ORIGIN 0 0).
  for (const auto* c : {&iso, &plain, &ring, &sreg}) {
    const Rect b = boundary(*c);
    CHECK(b.x0 == 0 && b.y0 == 0 && b.width() > 0);
    CHECK(b.contains(c->bbox()));
  }
  // nBuLay only under the isolated ones, enclosing every Activ inside the NWell ring by
  // nmosi.b (the substrate tie ring lies outside the nBuLay).
  CHECK(plain.flat_rects(tech::nBuLay).empty());
  for (const auto* c : {&iso, &ring}) {
    const auto nbl = c->flat_rects(tech::nBuLay);
    CHECK(nbl.size() == 1u);
    if (nbl.size() != 1u) continue;
    int inside = 0;
    for (const auto& a : c->flat_rects(tech::Activ))
      if (nbl[0].overlaps(a)) {
        ++inside;
        CHECK(nbl[0].grown(-rule::nmosi_b).contains(a));
      }
    CHECK(inside > 0);
  }

  // A pin too short for a Via1 landing, or boxed in by its neighbours, is refused.
  geom::Cell scratch("scratch");
  blocks::PinAccess short_pin{Rect(0, 0, 300, 200), {}};
  CHECK_THROWS(blocks::via_on_pin(scratch, short_pin, 100), std::runtime_error);
  blocks::PinAccess boxed{Rect(0, 0, 160, 1000), {Rect(-200, 0, -20, 1000), Rect(180, 0, 400, 1000)}};
  CHECK_THROWS(blocks::via_on_pin(scratch, boxed, 500), std::runtime_error);
  // A free pin takes the via at the wished height, clamped into the pin.
  blocks::PinAccess free_pin{Rect(0, 0, 300, 1000), {}};
  CHECK(blocks::via_on_pin(scratch, free_pin, 500).y == 500);
  CHECK(blocks::via_on_pin(scratch, free_pin, 5000).y == 1000 - rule::V1_a / 2 - rule::V1_c1);

  // Via sites: the Metal1 landing must lie inside the pin's union (two abutting halves
  // make one pin), the Metal2 landing keep M2.b from the keepout.
  const std::vector<Rect> halves{Rect(0, 0, 150, 600), Rect(150, 0, 300, 600)};
  const auto s1 = blocks::find_via_site(halves, {}, geom::Point{150, 300});
  CHECK(s1.has_value());
  if (s1) CHECK(geom::Rect(0, 0, 300, 600).contains(blocks::metal1_landing(*s1)));
  CHECK(!blocks::find_via_site({Rect(0, 0, 200, 200)}, {}, geom::Point{100, 100}));
  blocks::ViaKeepout walls{{Rect(-400, -1000, -10, 1600), Rect(310, -1000, 700, 1600)}, {}};
  CHECK(!blocks::find_via_site(halves, walls, geom::Point{150, 300}));
  // With min_area the Metal2 grows to M2.d; with no room for it the site is refused.
  const auto s2 = blocks::find_via_site(halves, {}, geom::Point{150, 300}, true);
  CHECK(s2 && s2->metal2_pad);
  if (s2 && s2->metal2_pad) {
    const Rect l = blocks::metal2_landing(*s2), p = *s2->metal2_pad;
    // the pad is a bar beside the landing (or the landing itself when already large)
    const double area = double(l.area_nm2()) + (p == l ? 0.0 : double(p.area_nm2()));
    CHECK(area >= rule::M2_d_um2 * 1e6);
  }
  // Free Metal2 0.38 x 0.38 around the pin: room for a landing, not for M2.d.
  blocks::ViaKeepout boxed_in{{Rect(-1000, -1000, 1300, -100), Rect(-1000, 700, 1300, 2000),
                               Rect(-1000, -1000, -250, 2000), Rect(550, -1000, 1300, 2000)}, {}};
  CHECK(blocks::find_via_site(halves, boxed_in, geom::Point{150, 300}).has_value());
  CHECK(!blocks::find_via_site(halves, boxed_in, geom::Point{150, 300}, true).has_value());
  return yabis_test::report("test_structures");
}
