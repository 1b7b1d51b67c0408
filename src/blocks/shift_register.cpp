// yb_shiftreg floorplan. Rows alternate R0 and MX (shared rails); a row is
//   tap | lead | FF FF | tap | FF FF | tap
// with lead = yb_buf_4 (the clock buffer of the row pair) in even rows and fillers of the
// same width in odd rows. The chain runs left to right in even rows and right to left in odd
// rows, whose flip-flops are also turned (R180), so a row's last Q sits next to the next
// row's first D.
//
// Wiring. The flip-flops draw Metal2 clock lines over most of their width (flops.cpp), so no
// Metal2 crosses a flip-flop inside its row; Metal2 runs only in short drops from a pin to
// the rail above or below, where the rows' own Metal2 leaves a corridor. Metal3 carries
// everything long:
//   - data: Q -> D on Metal3 (Via1 + Via2 stacked on each pin);
//   - clock: on the odd rails (each the top edge of the row pair's cells), one line fed by
//     the pair's buffer; the buffers' inputs hang on a vertical trunk to the CLK pin;
//   - RESET_B: on the even rails, lines joined by a vertical trunk over the right taps.
// Row hops: at the right (even -> odd row) over the right tap, past the clock line's end;
// at the left (odd -> even row) straight up from Q, left of the even rail's reset line.
// Pins: D, CLK, RESET_B below the rows, Q above, each a Metal2 stub under a Via2.
// Hold: the eight stages of a row pair share one clock net; the one hop between the two
// leaves (stage 7 -> 8) sees only the skew of two equal buffers with equal loads, which the
// extracted simulation measures (char/shiftreg_bench.py).
#include "blocks/shift_register.h"

#include <algorithm>
#include <stdexcept>
#include <string>
#include <vector>

#include "blocks/block_frame.h"
#include "blocks/m2_wiring.h"
#include "blocks/pins.h"
#include "blocks/via_stack.h"
#include "cells/row_cell.h"
#include "tech/layers.h"
#include "tech/row.h"
#include "tech/rules.h"

namespace yabis::blocks {
using geom::Cell;
using geom::Coord;
using geom::Point;
using geom::Rect;

namespace {

// Room below and above the rows for the pins, and where a pin stub is centred (clear by
// M2.b of the Metal2 the taps and drops put on the outer rails).
constexpr Coord kPinMargin = 2000;
constexpr Coord kPinOffset = 1200;
constexpr Coord kStubHalf = 400;
static_assert(kPinOffset - kStubHalf >= row::kRailHalf + rule::M2_b, "M2.b to rail pads");
static_assert(kPinOffset + kStubHalf <= kPinMargin, "stub inside the boundary");
// Over the right tap: the right-hand row hop, then the reset trunk (M3.b apart and more).
constexpr Coord kHopInTap = 350;
constexpr Coord kResetTrunkFromEdge = 300;
// Half-length between via centres of a lone Metal2 bar that keeps M2.d.
constexpr Coord kPadHalf = 250;
static_assert((2 * kPadHalf + rule::V1_a + 2 * rule::M2_c1) * rule::M2_a >= rule::M2_d_um2 * 1e6,
              "M2.d");
// Keepout search radius around a pin (beyond it nothing can be within M2.b of a landing).
constexpr Coord kNear = 1000;

const Cell& need(geom::Library& lib, const char* name) {
  const Cell* c = lib.find(name);
  if (!c) throw std::runtime_error(std::string("yb_shiftreg needs cell ") + name);
  return *c;
}

std::vector<Rect> pin_shapes(const Placed& p, const char* name) {
  std::vector<Rect> out;
  for (const auto& s : pins_of(*p.cell, p.xf))
    if (s.name == name && s.metal == tech::Metal1) out.push_back(s.rect);
  if (out.empty()) throw std::runtime_error(p.cell->name() + ": no Metal1 pin " + name);
  return out;
}

Rect bbox(const std::vector<Rect>& rs) {
  Rect b = rs.front();
  for (const Rect& r : rs) b = b.united(r);
  return b;
}

// Pin `name` of row[i] as the Metal2 wiring takes it: its tallest pin shape (yb_buf_4's X
// has two columns), with the Metal1 of the cell and its neighbours as keepout.
PinAccess tallest_pin(const std::vector<Placed>& row, size_t i, const char* name) {
  const auto shapes = pin_shapes(row[i], name);
  PinAccess a;
  a.pin = *std::max_element(shapes.begin(), shapes.end(),
                            [](const Rect& u, const Rect& v) { return u.height() < v.height(); });
  for (size_t j = i > 0 ? i - 1 : 0; j <= i + 1 && j < row.size(); ++j)
    for (const auto& r : row[j].cell->flat_rects(tech::Metal1)) {
      const Rect t = row[j].xf.apply(r);
      if (!a.pin.contains(t)) a.keepout.push_back(t);
    }
  return a;
}

// Via1 site in pin `name` of p nearest `wish`, clear of every placed cell's Metal2/Via1.
ViaSite site(const BlockCore& core, const Placed& p, const char* name, Point wish,
             bool min_area) {
  const auto shapes = pin_shapes(p, name);
  const Rect near = bbox(shapes).grown(kNear);
  ViaKeepout keep;
  for (const auto& row : core.placed)
    for (const Placed& q : row) {
      for (const Rect& r : q.cell->flat_rects(tech::Metal2))
        if (near.overlaps(q.xf.apply(r))) keep.metal2.push_back(q.xf.apply(r));
      for (const Rect& r : q.cell->flat_rects(tech::Via1))
        if (near.overlaps(q.xf.apply(r))) keep.via1.push_back(q.xf.apply(r));
    }
  const auto s = find_via_site(shapes, keep, wish, min_area);
  if (!s) throw std::runtime_error(p.cell->name() + ": no Via1 site in pin " + name);
  return *s;
}

Coord rail_y(int k) { return k * row::kHeight; }
// A row's cells have their top edge on this rail (clock) and their bottom edge on the other
// (reset): even rows are drawn as is, odd rows flipped.
int clock_rail(int r) { return r % 2 == 0 ? r + 1 : r; }
int reset_rail(int r) { return r % 2 == 0 ? r : r + 1; }

struct Stage {
  int row = 0;
  const Placed* p = nullptr;
  ViaSite d, q, clk, rst;
};

// Metal3 path through the given corners (each pair axis-aligned).
void metal3_path(Cell& cell, const std::vector<Point>& pts) {
  for (size_t i = 1; i < pts.size(); ++i)
    if (pts[i - 1] != pts[i]) metal3_segment(cell, pts[i - 1], pts[i]);
}

// A block pin: Metal2 stub centred at c under a Via2 that the Metal3 wire ends on.
void pin_at(Cell& cell, Point c, const std::string& name) {
  draw_via2(cell, c);
  const Coord h = rule::M2_a / 2;
  cells::add_metal2_pin(cell, Rect(c.x - h, c.y - kStubHalf, c.x + h, c.y + kStubHalf), name);
}

// Metal2 drop from a Via1 site to the rail at y, ending in a Via2 there.
Point drop(Cell& cell, Point via, Coord y) {
  const Point end{via.x, y};
  metal2_segment(cell, via, end);
  draw_via2(cell, end);
  return end;
}

}  // namespace

Cell& shift_register(geom::Library& lib) {
  const Cell& tap = need(lib, "yb_tap");
  const Cell& ff = need(lib, "yb_dfrrq_1");
  const Cell& buf = need(lib, "yb_buf_4");
  const std::vector<const Cell*> fills{&need(lib, "yb_fill_4"), &need(lib, "yb_fill_2"),
                                       &need(lib, "yb_fill_1")};
  Coord fill_w = 0;
  for (const Cell* f : fills) fill_w += cells::cell_width(*f);
  if (fill_w != cells::cell_width(buf))
    throw std::logic_error("yb_shiftreg: the odd rows' fillers must match yb_buf_4's width");

  Cell& block = lib.new_cell("yb_shiftreg");
  BlockCore core;
  core.rows = kShiftRows;
  core.pin_margin = kPinMargin;
  for (int r = 0; r < kShiftRows; ++r) {
    std::vector<const Cell*> body;
    if (r % 2 == 0) body.push_back(&buf);
    else body.insert(body.end(), fills.begin(), fills.end());
    for (int i = 0; i < kFlopsPerRow; ++i) {
      if (i == kFlopsPerRow / 2) body.push_back(&tap);
      body.push_back(&ff);
    }
    const bool odd = r % 2 == 1;
    core.placed.push_back(
        place_row(block, tap, body, r, [&](const Cell& c) { return odd && &c == &ff; }));
  }
  for (const auto& p : core.placed[0]) core.width += cells::cell_width(*p.cell);
  const Coord W = core.width;

  // The chain, in shift order, with every pin's via site.
  std::vector<Stage> chain;
  for (int r = 0; r < kShiftRows; ++r) {
    std::vector<const Placed*> flops;
    for (const Placed& p : core.placed[r])
      if (p.cell == &ff) flops.push_back(&p);
    if (r % 2 == 1) std::reverse(flops.begin(), flops.end());
    for (const Placed* p : flops) {
      Stage s{r, p, {}, {}, {}, {}};
      const Rect d = bbox(pin_shapes(*p, "D")), q = bbox(pin_shapes(*p, "Q"));
      const Rect c = bbox(pin_shapes(*p, "CLK")), rb = bbox(pin_shapes(*p, "RESET_B"));
      // D and Q carry stacked vias only (Metal3 wires): their Metal2 needs M2.d itself.
      s.d = site(core, *p, "D", d.center(), true);
      // Q at D's height, so that Q -> D runs straight along the row.
      s.q = site(core, *p, "Q", Point{q.center().x, s.d.c.y}, true);
      s.clk = site(core, *p, "CLK", Point{c.center().x, rail_y(clock_rail(r))}, false);
      s.rst = site(core, *p, "RESET_B", Point{rb.center().x, rail_y(reset_rail(r))}, false);
      chain.push_back(s);
    }
  }
  if (static_cast<int>(chain.size()) != kShiftStages)
    throw std::logic_error("yb_shiftreg: stage count");

  // Data: Q -> D on Metal3.
  const Coord hop_x = W - cells::cell_width(tap) + kHopInTap;
  for (const Stage& s : chain) {
    draw_via_stack(block, s.d, true);
    draw_via_stack(block, s.q, true);
  }
  for (size_t i = 1; i < chain.size(); ++i) {
    const Stage &a = chain[i - 1], &b = chain[i];
    const Point q = a.q.c, d = b.d.c;
    if (a.row == b.row) metal3_path(block, {q, {d.x, q.y}, d});
    else if (a.row % 2 == 0) metal3_path(block, {q, {hop_x, q.y}, {hop_x, d.y}, d});
    else metal3_path(block, {q, {q.x, d.y}, d});
  }

  // Clock: drops to the odd rails, one line per row pair, fed by the pair's buffer.
  const Coord trunk_bottom = -kPinOffset;
  Coord clk_trunk_x = 0, clk_trunk_top = 0;
  for (int k = 1; k < kShiftRows; k += 2) {
    const Coord y = rail_y(k);
    const auto& lead_row = core.placed[k - 1];
    const PinAccess x_pin = tallest_pin(lead_row, 1, "X");
    const PinAccess a_pin = tallest_pin(lead_row, 1, "A");
    // X drops to the clock line; A takes the trunk's Via2 in its Metal2 landing.
    const Point xv = via_on_pin(block, x_pin, y);
    metal2_segment(block, xv, {xv.x, y});
    draw_via2(block, {xv.x, y});
    Coord x0 = xv.x, x1 = xv.x;
    for (const Stage& s : chain)
      if (clock_rail(s.row) == k) {
        draw_via_stack(block, s.clk, false);
        drop(block, s.clk.c, y);
        x0 = std::min(x0, s.clk.c.x);
        x1 = std::max(x1, s.clk.c.x);
      }
    metal3_segment(block, {x0, y}, {x1, y});
    const Point av = via_on_pin(block, a_pin, (a_pin.pin.y0 + a_pin.pin.y1) / 2);
    // A's Metal2 is a bar long enough for M2.d (nothing else on Metal2 near it).
    metal2_segment(block, {av.x, av.y - kPadHalf}, {av.x, av.y + kPadHalf});
    draw_via2(block, av);
    if (k == 1) clk_trunk_x = av.x;
    else if (av.x != clk_trunk_x) throw std::logic_error("yb_shiftreg: buffers' A not aligned");
    clk_trunk_top = av.y;
  }
  metal3_segment(block, {clk_trunk_x, trunk_bottom}, {clk_trunk_x, clk_trunk_top});
  pin_at(block, {clk_trunk_x, trunk_bottom}, "CLK");

  // RESET_B: drops to the even rails, lines to the trunk over the right taps.
  const Coord rst_x = (W - kResetTrunkFromEdge) / geom::kGrid * geom::kGrid;
  for (int k = 0; k <= kShiftRows; k += 2) {
    const Coord y = rail_y(k);
    Coord x0 = rst_x;
    for (const Stage& s : chain)
      if (reset_rail(s.row) == k) {
        draw_via_stack(block, s.rst, false);
        drop(block, s.rst.c, y);
        x0 = std::min(x0, s.rst.c.x);
      }
    metal3_segment(block, {x0, y}, {rst_x, y});
  }
  metal3_segment(block, {rst_x, trunk_bottom}, {rst_x, rail_y(kShiftRows)});
  pin_at(block, {rst_x, trunk_bottom}, "RESET_B");

  // Scan-in below the first stage, scan-out above the last.
  const Point din = chain.front().d.c, qout = chain.back().q.c;
  const Coord top = rail_y(kShiftRows);
  metal3_segment(block, din, {din.x, trunk_bottom});
  pin_at(block, {din.x, trunk_bottom}, "D");
  metal3_segment(block, qout, {qout.x, top + kPinOffset});
  pin_at(block, {qout.x, top + kPinOffset}, "Q");

  finish_block(block, core, Wells::TiedToRails);
  return block;
}

}  // namespace yabis::blocks
