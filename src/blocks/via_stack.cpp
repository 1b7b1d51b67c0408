#include "blocks/via_stack.h"

#include <algorithm>
#include <cmath>
#include <utility>
#include <stdexcept>

#include "blocks/m2_wiring.h"
#include "tech/layers.h"
#include "tech/rules.h"

namespace yabis::blocks {
namespace {

constexpr Coord kCut = rule::V1_a / 2;
static_assert(rule::V2_a == rule::V1_a, "a Via2 stacks on a Via1 landing");
static_assert(rule::M2_c >= rule::V2_c && rule::M2_c1 >= rule::V2_c1,
              "the Via1 Metal2 landing encloses a stacked Via2");
static_assert(rule::M3_a >= rule::V2_a + 2 * rule::M3_c, "M3.a wire encloses Via2");

Rect box(Point c, Coord hx, Coord hy) { return Rect(c.x - hx, c.y - hy, c.x + hx, c.y + hy); }

Rect landing(const ViaSite& s, Coord side, Coord end) {
  const Coord a = kCut + end, b = kCut + side;
  return s.along_x ? box(s.c, a, b) : box(s.c, b, a);
}

double gap(const Rect& a, const Rect& b) {
  const double dx = std::max<Coord>({0, a.x0 - b.x1, b.x0 - a.x1});
  const double dy = std::max<Coord>({0, a.y0 - b.y1, b.y0 - a.y1});
  return std::sqrt(dx * dx + dy * dy);
}

// r lies wholly inside the union of `cover`: what is left of r after removing each cover
// rectangle in turn is empty.
bool covered(const Rect& r, const std::vector<Rect>& cover) {
  std::vector<Rect> left{r};
  for (const Rect& c : cover) {
    std::vector<Rect> next;
    for (const Rect& p : left) {
      if (!p.overlaps(c)) {
        next.push_back(p);
        continue;
      }
      // The parts of p outside c: below, above, then left and right in c's band.
      const Coord y0 = std::max(p.y0, c.y0), y1 = std::min(p.y1, c.y1);
      if (p.y0 < c.y0) next.emplace_back(p.x0, p.y0, p.x1, c.y0);
      if (p.y1 > c.y1) next.emplace_back(p.x0, c.y1, p.x1, p.y1);
      if (p.x0 < c.x0) next.emplace_back(p.x0, y0, c.x0, y1);
      if (p.x1 > c.x1) next.emplace_back(c.x1, y0, p.x1, y1);
    }
    left.swap(next);
    if (left.empty()) return true;
  }
  return left.empty();
}

bool clear(const Rect& r, const std::vector<Rect>& others, Coord space) {
  for (const Rect& o : others)
    if (gap(r, o) < space) return false;
  return true;
}

Rect landing_m2(const ViaSite& s) { return landing(s, rule::M2_c, rule::M2_c1); }

// Smallest bar that brings the Metal2 landing to M2.d while keeping M2.b from `keep`: the
// landing lengthened across its short side, or a bar M2.a wide flush with either edge of
// it, up or down (left or right); a longer bar is tried only when no shorter one fits.
std::optional<Rect> grow_to_area(const Rect& l, const std::vector<Rect>& keep) {
  const double need_nm2 = rule::M2_d_um2 * 1e6 - double(l.width()) * double(l.height());
  if (need_nm2 <= 0) return l;
  const bool wide = l.width() >= l.height();  // the bar runs across the long side
  const Coord span = wide ? l.width() : l.height();
  auto up = [](double v) { return Coord(std::ceil(v / geom::kGrid)) * geom::kGrid; };
  std::vector<std::pair<Coord, Coord>> bars{{span, up(need_nm2 / span)}};  // (width, length)
  bars.push_back({rule::M2_a, up(need_nm2 / rule::M2_a)});
  for (const auto& [w, len] : bars)
    for (Coord lo : {wide ? l.x0 : l.y0, (wide ? l.x1 : l.y1) - w})
      for (int dir : {1, -1}) {
        Rect bar;
        if (wide) bar = dir > 0 ? Rect(lo, l.y1, lo + w, l.y1 + len) : Rect(lo, l.y0 - len, lo + w, l.y0);
        else bar = dir > 0 ? Rect(l.x1, lo, l.x1 + len, lo + w) : Rect(l.x0 - len, lo, l.x0, lo + w);
        bool ok = true;
        for (const Rect& k : keep) ok = ok && gap(bar, k) >= rule::M2_b;
        if (ok) return bar;
      }
  return std::nullopt;
}

}  // namespace

Rect metal1_landing(const ViaSite& s) { return landing(s, rule::V1_c, rule::V1_c1); }
Rect metal2_landing(const ViaSite& s) { return landing_m2(s); }

std::optional<ViaSite> find_via_site(const std::vector<Rect>& pin, const ViaKeepout& keep,
                                     Point wish, bool min_area) {
  std::optional<ViaSite> best;
  double best_d = 0;
  const Coord g = geom::kGrid;
  for (bool along_x : {false, true})
    for (const Rect& r : pin)
      for (Coord x = geom::floor_div(r.x0, g) * g; x <= r.x1; x += g)
        for (Coord y = geom::floor_div(r.y0, g) * g; y <= r.y1; y += g) {
          const ViaSite s{Point{x, y}, along_x, std::nullopt};
          const double d = std::hypot(double(x - wish.x), double(y - wish.y));
          if (best && d >= best_d) continue;
          if (!covered(metal1_landing(s), pin)) continue;
          if (!clear(metal2_landing(s), keep.metal2, rule::M2_b)) continue;
          if (!clear(box(s.c, kCut, kCut), keep.via1, rule::V1_b)) continue;
          std::optional<Rect> pad;
          if (min_area && !(pad = grow_to_area(landing_m2(s), keep.metal2))) continue;
          best = s;
          best->metal2_pad = pad;
          best_d = d;
        }
  return best;
}

void draw_via_stack(Cell& cell, const ViaSite& s, bool to_metal3) {
  cell.add_rect(tech::Via1, box(s.c, kCut, kCut));
  cell.add_rect(tech::Metal1, metal1_landing(s));
  cell.add_rect(tech::Metal2, metal2_landing(s));
  if (s.metal2_pad) cell.add_rect(tech::Metal2, *s.metal2_pad);
  if (!to_metal3) return;
  draw_via2(cell, s.c);
  cell.add_rect(tech::Metal3, landing(s, rule::M3_c, rule::M3_c1));
}

void draw_via2(Cell& cell, Point c) {
  const Coord h = rule::V2_a / 2;
  cell.add_rect(tech::Via2, box(c, h, h));
}

Rect metal3_segment(Cell& cell, Point a, Point b) {
  return metal_segment(cell, tech::Metal3, rule::M3_a / 2, rule::V2_a / 2 + rule::M3_c1, a, b);
}

}  // namespace yabis::blocks
