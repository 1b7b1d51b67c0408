#include "blocks/m2_wiring.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "blocks/pins.h"
#include "cells/row_cell.h"
#include "devices/contacts.h"
#include "tech/layers.h"
#include "tech/rules.h"

namespace yabis::blocks {
namespace {

constexpr Coord kViaHalf = rule::V1_a / 2;
// Half-height of the Via1 Metal1 landing (end caps along y, as draw_via1 draws it).
constexpr Coord kLandingHalfY = kViaHalf + rule::V1_c1;
// Half-length of a Metal2 wire beyond a via centre (M2.c1 end cap).
constexpr Coord kM2End = kViaHalf + rule::M2_c1;
static_assert(rule::V1_a + 2 * rule::M2_c <= rule::M2_a, "M2.a wire encloses Via1 (M2.c)");
// A stub long enough for M2.d: M2.a wide.
constexpr Coord kStubHalf = 400;
static_assert(2 * kStubHalf * rule::M2_a >= rule::M2_d_um2 * 1e6, "M2.d");

constexpr Coord kLandingHalfX = kViaHalf + rule::V1_c;

Coord snap(Coord v) { return geom::floor_div(v, geom::kGrid) * geom::kGrid; }

double gap(const Rect& a, const Rect& b) {
  const double dx = std::max<Coord>({0, a.x0 - b.x1, b.x0 - a.x1});
  const double dy = std::max<Coord>({0, a.y0 - b.y1, b.y0 - a.y1});
  return std::sqrt(dx * dx + dy * dy);
}

Rect landing_at(Point c) {
  return Rect(c.x - kLandingHalfX, c.y - kLandingHalfY, c.x + kLandingHalfX, c.y + kLandingHalfY);
}

}  // namespace

Point via_on_pin(Cell& cell, const PinAccess& pa, Coord y_wish) {
  const Rect& pin = pa.pin;
  const Coord lo = pin.y0 + kLandingHalfY, hi = pin.y1 - kLandingHalfY;
  if (lo > hi) throw std::runtime_error("Metal1 pin too short for a Via1 landing");
  const Coord y0 = std::clamp(snap(std::clamp(y_wish, lo, hi)), lo, hi);
  const Coord cx = snap(pin.center().x);
  // The landing may overhang a narrow pin on one side only as far as it must.
  const Coord overhang = std::max<Coord>(0, kLandingHalfX - pin.width() / 2);
  for (Coord dy = 0; y0 - dy >= lo || y0 + dy <= hi; dy += geom::kGrid)
    for (Coord y : {y0 + dy, y0 - dy}) {
      if (y < lo || y > hi) continue;
      for (Coord dx = 0; dx <= overhang + geom::kGrid; dx += geom::kGrid)
        for (Coord x : {cx - dx, cx + dx}) {
          const Rect l = landing_at(Point{x, y});
          bool ok = true;
          for (const auto& k : pa.keepout) ok &= gap(l, k) >= rule::M1_b;
          if (!ok) continue;
          devices::draw_via1(cell, Point{x, y});
          return Point{x, y};
        }
    }
  throw std::runtime_error("no Via1 place in a Metal1 pin clear of its neighbours");
}

Rect metal_segment(Cell& cell, geom::Layer layer, Coord half_width, Coord end, Point a, Point b) {
  Rect r;
  if (a.y == b.y)
    r = Rect(std::min(a.x, b.x) - end, a.y - half_width, std::max(a.x, b.x) + end, a.y + half_width);
  else if (a.x == b.x)
    r = Rect(a.x - half_width, std::min(a.y, b.y) - end, a.x + half_width, std::max(a.y, b.y) + end);
  else
    throw std::invalid_argument("metal_segment: not axis-aligned");
  cell.add_rect(layer, r);
  return r;
}

Rect metal2_segment(Cell& cell, Point a, Point b) {
  return metal_segment(cell, tech::Metal2, rule::M2_a / 2, kM2End, a, b);
}

void connect_pins(Cell& cell, const PinAccess& p, const PinAccess& q, Coord y_wish) {
  const Point a = via_on_pin(cell, p, y_wish);
  const Point b = via_on_pin(cell, q, a.y);
  const Point corner{b.x, a.y};
  metal2_segment(cell, a, corner);
  if (corner.y != b.y) metal2_segment(cell, corner, b);
}

Rect pin_stub(Cell& cell, const PinAccess& pin, Coord y_wish, const std::string& name) {
  const Point c = via_on_pin(cell, pin, y_wish);
  const Coord h = rule::M2_a / 2;
  const Rect r(c.x - h, c.y - kStubHalf, c.x + h, c.y + kStubHalf);
  cells::add_metal2_pin(cell, r, name);
  return r;
}

PinAccess pin_access(const std::vector<Placed>& row, size_t i, const char* name) {
  PinAccess a;
  a.pin = pin_rect(*row[i].cell, row[i].xf, name, tech::Metal1);
  for (size_t j = i > 0 ? i - 1 : 0; j <= i + 1 && j < row.size(); ++j)
    for (const auto& r : row[j].cell->flat_rects(tech::Metal1)) {
      const Rect t = row[j].xf.apply(r);
      // Shapes joined to the pin count too: a landing near them would leave a notch.
      if (!a.pin.contains(t)) a.keepout.push_back(t);
    }
  return a;
}

}  // namespace yabis::blocks
