#include "blocks/block_frame.h"

#include <algorithm>
#include <map>
#include <stdexcept>

#include "blocks/m2_wiring.h"
#include "blocks/pins.h"
#include "cells/row_cell.h"
#include "devices/contacts.h"
#include "tech/layers.h"
#include "tech/row.h"
#include "tech/rules.h"

namespace yabis::blocks {
using geom::Cell;
using geom::Coord;
using geom::Point;
using geom::Rect;

namespace {

// Space between the rows and the NWell ring: room for the straps and the well bars, and
// nmosi.c from the ring to the nearest iso-PWell Activ.
constexpr Coord kCoreMargin = 1000;
static_assert(kCoreMargin >= rule::nmosi_c, "nmosi.c");
constexpr Coord kRingWidth = 1500;
static_assert(kRingWidth >= rule::nmosi_d && kRingWidth >= rule::NW_a, "nmosi.d, NW.a");
// nBuLay covers the ring's outer box, so it encloses any Activ inside by at least this.
static_assert(kCoreMargin + kRingWidth >= rule::nmosi_b, "nmosi.b");
// Substrate tie ring outside the NWell ring: one contact column wide.
constexpr Coord kGuardGap = 600;
static_assert(kGuardGap >= rule::NW_f + rule::pSD_c1, "NW.f");
constexpr Coord kGuardWidth = rule::Cnt_a + 2 * rule::Cnt_c;
constexpr Coord kStrapWidth = 400;
constexpr Coord kStrapX = kCoreMargin / 2;  // strap centre, outside the rows
constexpr Coord kBarY = kCoreMargin / 2;    // well bar centre, outside the rows
constexpr Coord kM2End = rule::V1_a / 2 + rule::M2_c1;

void ring(Cell& c, geom::Layer l, const Rect& outer, Coord w) {
  c.add_rect(l, Rect(outer.x0, outer.y0, outer.x1, outer.y0 + w));
  c.add_rect(l, Rect(outer.x0, outer.y1 - w, outer.x1, outer.y1));
  c.add_rect(l, Rect(outer.x0, outer.y0 + w, outer.x0 + w, outer.y1 - w));
  c.add_rect(l, Rect(outer.x1 - w, outer.y0 + w, outer.x1, outer.y1 - w));
}

void contact(Cell& c, Coord x, Coord y) {
  c.add_rect(tech::Cont, Rect(x, y, x + rule::Cnt_a, y + rule::Cnt_a));
}

// p+ substrate tie ring with contacts all along (LU.c1 bounds a tie's reach beyond Cont).
void draw_substrate_ring(Cell& c, const Rect& outer) {
  const Coord w = kGuardWidth, pitch = rule::Cnt_a + rule::Cnt_b;
  ring(c, tech::Activ, outer, w);
  ring(c, tech::Metal1, outer, w);
  ring(c, tech::pSD, outer.grown(rule::pSD_c1), w + 2 * rule::pSD_c1);
  for (Coord x = outer.x0 + rule::Cnt_c; x + rule::Cnt_a <= outer.x1 - rule::Cnt_c; x += pitch) {
    contact(c, x, outer.y0 + rule::Cnt_c);
    contact(c, x, outer.y1 - rule::Cnt_c - rule::Cnt_a);
  }
  for (Coord y = outer.y0 + w + rule::Cnt_b; y + rule::Cnt_a <= outer.y1 - w - rule::Cnt_b;
       y += pitch) {
    contact(c, outer.x0 + rule::Cnt_c, y);
    contact(c, outer.x1 - rule::Cnt_c - rule::Cnt_a, y);
  }
}

// Metal2 columns of the taps' VNW / VPW pins (end taps and any inside a row), by x centre:
// taps in a column of rows abut, so their pins form one column per x.
std::map<Coord, Rect> tap_columns(const BlockCore& core, const std::string& pin) {
  std::map<Coord, Rect> cols;
  for (const auto& row : core.placed)
    for (const Placed& p : row)
      for (const auto& s : pins_of(*p.cell, p.xf))
        if (s.name == pin && s.metal == tech::Metal2) {
          auto [it, fresh] = cols.try_emplace(s.rect.center().x, s.rect);
          if (!fresh) it->second = it->second.united(s.rect);
        }
  return cols;
}

Rect place_at_origin(Cell& block, const Rect& boundary) {
  block.add_rect(tech::prBoundary, boundary);
  block.translate(-boundary.x0, -boundary.y0);
  return boundary.moved(-boundary.x0, -boundary.y0);
}

}  // namespace

Rect finish_block(Cell& block, const BlockCore& core, Wells wells) {
  const Coord W = core.width, top = core.rows * row::kHeight;
  const bool iso = wells == Wells::Isolated;
  const Rect inner(-kCoreMargin, -kCoreMargin, W + kCoreMargin, top + kCoreMargin);
  const Rect nwell_outer = inner.grown(kRingWidth);
  const Rect guard = nwell_outer.grown(kGuardGap + kGuardWidth);

  // Supplies: rails extend outwards to a strap of their net, one Via1 each.
  const Coord hs = kStrapWidth / 2;
  const Coord vdd_x = -kStrapX, vss_x = W + kStrapX;
  const Coord strap_bottom = iso ? guard.y0 + kGuardWidth / 2 - kM2End : -row::kRailHalf;
  const Rect vdd_strap(vdd_x - hs, -row::kRailHalf, vdd_x + hs, top + row::kRailHalf);
  const Rect vss_strap(vss_x - hs, strap_bottom, vss_x + hs, top + row::kRailHalf);
  for (int k = 0; k <= core.rows; ++k) {
    const Coord y = k * row::kHeight;
    const bool vdd = rail_is_vdd(k);
    const Coord x = vdd ? vdd_x : vss_x;
    block.add_rect(tech::Metal1, vdd ? Rect(x - hs, y - row::kRailHalf, 0, y + row::kRailHalf)
                                     : Rect(W, y - row::kRailHalf, x + hs, y + row::kRailHalf));
    devices::draw_via1(block, Point{x, y});
  }
  cells::add_metal2_pin(block, vdd_strap, "VDD");
  cells::add_metal2_pin(block, vss_strap, "VSS");

  const auto vnw = tap_columns(core, "VNW"), vpw = tap_columns(core, "VPW");
  const Coord h2 = rule::M2_a / 2;
  if (!iso) {
    // Plain copy: each tap column meets the rails of its own net through a Via1.
    for (int k = 0; k <= core.rows; ++k) {
      const Coord y = k * row::kHeight;
      for (const auto& [x, col] : rail_is_vdd(k) ? vnw : vpw) {
        devices::draw_via1(block, Point{x, y});
        block.add_rect(tech::Metal2, Rect(x - h2, y - kM2End, x + h2, y + kM2End));
      }
    }
    const Coord ym = std::max(kCoreMargin, core.pin_margin);
    return place_at_origin(block, Rect(-kCoreMargin, -ym, W + kCoreMargin, top + ym));
  }

  if (core.pin_margin > kCoreMargin)
    throw std::logic_error("finish_block: a pin margin is drawn only around plain wells");
  // Isolated: VNW columns run down to a bar below the rows, VPW columns up to a bar above.
  auto bar = [&](const std::map<Coord, Rect>& cols, Coord y, const char* name) {
    for (const auto& [x, col] : cols)
      block.add_rect(tech::Metal2, Rect(x - h2, std::min(y, col.y0), x + h2, std::max(y, col.y1)));
    const Rect r(cols.begin()->first - h2, y - h2, cols.rbegin()->first + h2, y + h2);
    cells::add_metal2_pin(block, r, name);
  };
  bar(vnw, -kBarY, "VNW");
  bar(vpw, top + kBarY, "VPW");

  // Each row's NWell continues from its end taps to the ring, so the rows' p-wells are
  // holes of one NWell whose floor is the nBuLay: isolated from the substrate.
  for (const auto& row : core.placed) {
    for (const auto& r : row.front().cell->flat_rects(tech::NWell)) {
      const Rect t = row.front().xf.apply(r);
      block.add_rect(tech::NWell, Rect(inner.x0, t.y0, t.x0, t.y1));
    }
    for (const auto& r : row.back().cell->flat_rects(tech::NWell)) {
      const Rect t = row.back().xf.apply(r);
      block.add_rect(tech::NWell, Rect(t.x1, t.y0, inner.x1, t.y1));
    }
  }
  // Where the first or last row ends in NWell, the NWell fills the margin up to the ring:
  // no empty p-well strip, and Magic's extractor (which takes NWell AND nBuLay narrower than
  // 2.28 um for a vertical pnp) still sees the PMOS of a lone row as PMOS.
  for (const Placed* p : {&core.placed.front().front(), &core.placed.back().front()})
    for (const auto& r : p->cell->flat_rects(tech::NWell)) {
      const Rect t = p->xf.apply(r);
      if (t.y0 == 0) block.add_rect(tech::NWell, Rect(inner.x0, inner.y0, inner.x1, 0));
      if (t.y1 == top) block.add_rect(tech::NWell, Rect(inner.x0, top, inner.x1, inner.y1));
    }
  ring(block, tech::NWell, nwell_outer, kRingWidth);
  block.add_rect(tech::nBuLay, nwell_outer);

  // The substrate around the block is tied to VSS: the VSS strap reaches the tie ring.
  draw_substrate_ring(block, guard);
  devices::draw_via1(block, Point{vss_x, guard.y0 + kGuardWidth / 2});
  // The boundary holds the tie ring's implant too (pSD.c1 past its Activ).
  return place_at_origin(block, guard.grown(rule::pSD_c1));
}

}  // namespace yabis::blocks
