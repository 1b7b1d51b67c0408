#include "cells/gate_builder.h"

#include <algorithm>
#include <stdexcept>

#include "cells/row_cell.h"
#include "cells/stack_geometry.h"
#include "devices/contacts.h"
#include "devices/mos.h"
#include "tech/layers.h"
#include "tech/row.h"
#include "tech/rules.h"

namespace yabis::cells {
namespace {

using devices::MosSpec;
using devices::MosType;

// Activ keeps half of Act.b from the cell edge, rounded up to the grid.
constexpr Coord kEdge = 105;
// Contact columns of a segment: outer ones Cnt.c + Cnt.a + Cnt.f, inner ones 2 Cnt.f +
// Cnt.a, shared diffusion Gat.b (the MOS primitive's own widths).
MosSpec spec_of(const Segment& s, MosType t, Coord w) {
  MosSpec m{t, w, rule::Gat_a, s.contacted};
  m.draw_contacts = false;
  return m;
}

constexpr Coord kTrackPitch = rule::M1_a + rule::M1_b;
constexpr Coord kTrack0 = 560;  // first contact row over the NMOS
constexpr Coord kInputPinHalfHeight = 300;  // 0.16 x 0.60 um: M1.d
constexpr Coord kVia1Landing = rule::V1_a + 2 * rule::V1_c;  // narrow side of Via1's Metal1

}  // namespace

Coord GateBuilder::track(int t) { return kTrack0 + t * kTrackPitch; }

GateBuilder::GateBuilder(geom::Library& lib, const std::string& name,
                         std::vector<Segment> segments, int extra_sites)
    : cell_(lib.new_cell(name)), segs_(std::move(segments)) {
  // Total Activ span: segments separated by Act.b.
  Coord span = 0;
  for (size_t i = 0; i < segs_.size(); ++i)
    span += devices::mos_width(spec_of(segs_[i], MosType::N, stack::kNmosW)) +
            (i ? rule::Act_b : 0);
  const int sites =
      static_cast<int>((span + 2 * kEdge + row::kSite - 1) / row::kSite) + extra_sites;
  width_ = row::sites(sites);
  draw_row_frame(cell_, sites, FrameOptions{});
  Coord x = (width_ - span) / 2 / geom::kGrid * geom::kGrid;
  for (const auto& s : segs_) {
    const auto n = devices::draw_mos(cell_, spec_of(s, MosType::N, stack::kNmosW), x, stack::kNmosY0);
    const auto p = devices::draw_mos(cell_, spec_of(s, MosType::P, stack::kPmosW), x, stack::kPmosY0);
    std::vector<Coord> cx, gx;
    for (size_t c = 0; c < n.columns.size(); ++c) {
      const Rect& col = n.columns[c];
      // Contacts keep Cnt.f from the gate they face; outer columns Cnt.c from Activ's end.
      const Coord x0 = c == 0 ? col.x0 + rule::Cnt_c : col.x0 + rule::Cnt_f;
      cx.push_back(x0 + rule::Cnt_a / 2);
    }
    for (size_t g = 0; g < n.gates.size(); ++g) {
      gx.push_back((n.gates[g].x0 + n.gates[g].x1) / 2);
      // Join each gate's N and P stripes across the channel unless the gate is split.
      const bool split = g < s.split.size() && s.split[g];
      if (!split)
        cell_.add_rect(tech::GatPoly, Rect(n.gates[g].x0, n.gates[g].y1, n.gates[g].x1, p.gates[g].y0));
    }
    col_x_.push_back(cx);
    gate_x_.push_back(gx);
    x = n.activ.x1 + rule::Act_b;
  }
}

Coord GateBuilder::col_x(int seg, int col) const { return col_x_.at(seg).at(col); }
Coord GateBuilder::gate_x(int seg, int gate) const { return gate_x_.at(seg).at(gate); }

void GateBuilder::contact(int seg, int col, int t) {
  if (!segs_.at(seg).contacted.at(col)) throw std::invalid_argument("column has no contact room");
  const Coord cx = col_x(seg, col), cy = track(t), h = rule::Cnt_a / 2;
  cell_.add_rect(tech::Cont, Rect(cx - h, cy - h, cx + h, cy + h));
  // M1.c1 end caps along x: along y the patch stays one track wide, so the neighbouring
  // tracks keep M1.b.
  cell_.add_rect(tech::Metal1, Rect(cx - h - rule::M1_c1, cy - h, cx + h + rule::M1_c1, cy + h));
}

void GateBuilder::poly_contact(int seg, int g, int t, Coord dx, Stripe which) {
  poly_contact_y(seg, g, track(t), dx, which);
}

void GateBuilder::poly_bar(int seg, int g0, int g1, Coord y) {
  const Coord h = rule::Cnt_a / 2 + rule::Cnt_d, gh = rule::Gat_a / 2;
  cell_.add_rect(tech::GatPoly, Rect(gate_x(seg, g0) - gh, y - h, gate_x(seg, g1) + gh, y + h));
}

void GateBuilder::poly_contact_y(int seg, int g, Coord cy, Coord dx, Stripe which) {
  const Coord gx = gate_x(seg, g);
  const Rect pad = devices::draw_poly_contact(cell_, Point{gx + dx, cy});
  const Coord gh = rule::Gat_a / 2;
  // A split gate's stripe ends Gat.c beyond its Activ: run poly on to the pad's centre.
  if (which == Stripe::N)
    cell_.add_rect(tech::GatPoly, Rect(gx - gh, stack::kNmosY0 + stack::kNmosW, gx + gh, cy));
  if (which == Stripe::P)
    cell_.add_rect(tech::GatPoly, Rect(gx - gh, cy, gx + gh, stack::kPmosY0));
  // Poly bridge from the pad back to the gate stripe.
  cell_.add_rect(tech::GatPoly, Rect(std::min(pad.x0, gx - rule::Gat_a / 2), pad.y0,
                                     std::max(pad.x1, gx + rule::Gat_a / 2), pad.y1));
  const Coord h = rule::Cnt_a / 2;
  // M1.c1 end caps along y: poly contacts are input pins, narrow vertical bars.
  cell_.add_rect(tech::Metal1, Rect(gx + dx - h, cy - h - rule::M1_c1, gx + dx + h, cy + h + rule::M1_c1));
}

Rect GateBuilder::flat_poly_contact(int seg, int g, int t, Coord dx) {
  const Coord gx = gate_x(seg, g), x = gx + dx, y = track(t);
  const Rect pad = devices::draw_poly_contact(cell_, Point{x, y});
  cell_.add_rect(tech::GatPoly, Rect(std::min(pad.x0, gx - rule::Gat_a / 2), pad.y0,
                                     std::max(pad.x1, gx + rule::Gat_a / 2), pad.y1));
  const Coord cap = rule::Cnt_a / 2 + rule::M1_c1, half = rule::M1_a / 2;
  const Rect m1(x - cap, y - half, x + cap, y + half);
  cell_.add_rect(tech::Metal1, m1);
  return m1;
}

void GateBuilder::wire(std::vector<Point> pts) {
  const Coord h = rule::M1_a / 2;
  if (pts.size() == 1) pts.push_back(pts[0]);
  for (size_t i = 0; i + 1 < pts.size(); ++i) {
    const Point a = pts[i], b = pts[i + 1];
    if (a.x != b.x && a.y != b.y) throw std::invalid_argument("wire segment not Manhattan");
    cell_.add_rect(tech::Metal1, Rect(std::min(a.x, b.x) - h, std::min(a.y, b.y) - h,
                                      std::max(a.x, b.x) + h, std::max(a.y, b.y) + h));
  }
}

void GateBuilder::to_rail(int seg, int col, int t) {
  const Coord x = col_x(seg, col), h = rule::M1_a / 2;
  const Coord rail_y = t <= 1 ? 0 : row::kHeight;
  cell_.add_rect(tech::Metal1, Rect(x - h, std::min(rail_y, track(t)), x + h, std::max(rail_y, track(t))));
}

void GateBuilder::pin(const std::string& name, const Rect& r) { add_metal1_pin(cell_, r, name); }

Rect GateBuilder::input_pin(const std::string& name, int seg, int g, int t, Coord dx,
                            Stripe which, Widen widen, Reach reach) {
  poly_contact(seg, g, t, dx, which);
  const Coord x = gate_x(seg, g) + dx, y = track(t);
  // M1.a wide and tall enough for M1.d; a Via1 from the router lands on it.
  const Coord grow = kVia1Landing - rule::M1_a;
  const Coord top = reach == Reach::NextTrack ? track(t + 1) + rule::M1_a / 2
                                              : y + kInputPinHalfHeight;
  const Rect r(x - rule::M1_a / 2 - (widen == Widen::Left ? grow : 0), y - kInputPinHalfHeight,
               x + rule::M1_a / 2 + (widen == Widen::Right ? grow : 0), top);
  pin(name, r);
  return r;
}

}  // namespace yabis::cells

namespace yabis::cells {
Rect GateBuilder::column_pin(const std::string& name, Coord x, int t0, int t1) {
  const Coord h = rule::M1_a / 2;
  const Rect r(x - h, track(t0) - h, x + h, track(t1) + h);
  pin(name, r);
  return r;
}
}  // namespace yabis::cells

namespace yabis::cells {
void GateBuilder::via1(Point p) { devices::draw_via1(cell_, p); }

void GateBuilder::wire2(std::vector<Point> pts) {
  // Half width plus the M2.c1 end cap so a Via1 at either end is enclosed.
  const Coord h = rule::M2_a / 2, e = rule::V1_a / 2 + rule::M2_c1;
  if (pts.size() == 1) pts.push_back(pts[0]);
  for (size_t i = 0; i + 1 < pts.size(); ++i) {
    const Point a = pts[i], b = pts[i + 1];
    if (a.x != b.x && a.y != b.y) throw std::invalid_argument("wire2 segment not Manhattan");
    const bool vertical = a.x == b.x;
    const Coord hx = vertical ? h : e, hy = vertical ? e : h;
    cell_.add_rect(tech::Metal2, Rect(std::min(a.x, b.x) - hx, std::min(a.y, b.y) - hy,
                                      std::max(a.x, b.x) + hx, std::max(a.y, b.y) + hy));
  }
}
}  // namespace yabis::cells
