// Structures (issue 5): pins, boundary at the origin, the isolation layers where they belong,
// and the Metal2 wiring helpers' edge cases.
#include <set>
#include <stdexcept>
#include <string>

#include "../geom/check.h"
#include "blocks/m2_wiring.h"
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

  // Every structure's boundary starts at the origin and holds all its shapes (LEF ORIGIN 0 0).
  for (const auto* c : {&iso, &plain, &ring}) {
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
  return yabis_test::report("test_structures");
}
