#include "blocks/monitored.h"

#include <stdexcept>
#include <string>
#include <tuple>
#include <vector>

#include "blocks/m2_wiring.h"
#include "blocks/pins.h"
#include "cells/row_cell.h"
#include "devices/contacts.h"
#include "tech/layers.h"
#include "tech/rules.h"

namespace yabis::blocks {
using geom::Cell;
using geom::Coord;
using geom::Orient;
using geom::Point;
using geom::Rect;
using geom::Transform;

namespace {

// Left of the three cells: a routing column (x from the block's left edge). Metal2 tracks,
// outermost first: SLEEP (both sensors), the bias pins VBN / VBP, the wells VPW / VNW.
// Under them a Metal1 bar joins the sensors' VSS rails and the chains' substrate tie ring.
constexpr Coord kColSleep = 700;
constexpr Coord kColBias = 1400;
constexpr Coord kColWell = 2100;
constexpr Coord kCellsX = 3000;  // left edge of the sensors and the chains
static_assert(kColBias - kColSleep >= rule::M2_a + rule::M2_b + 2 * rule::M2_c1, "M2.b");
static_assert(kColWell - kColBias >= rule::M2_a + rule::M2_b + 2 * rule::M2_c1, "M2.b");
constexpr Coord kVssBarX0 = 300, kVssBarX1 = 1100;
// Between the cells: room for one Metal2 track, and apart enough that the chains' nBuLay
// keeps NBL.d (2.2 um) from the sensors' NWell and NBL.c from their nBuLay.
constexpr Coord kChannel = 4000;
// RESET runs down the right side, this far past the PMOS sensor's edge.
constexpr Coord kResetGap = 800;
constexpr Coord kPinLen = 1000;  // Metal2 pin pieces on the shared wires
// A wire ends this far inside a sensor's 1 um edge stub: the stub is the landing.
constexpr Coord kIntoStub = 300;

const Cell& need(geom::Library& lib, const char* name) {
  const Cell* c = lib.find(name);
  if (!c) throw std::runtime_error(std::string("yb_monitored needs cell ") + name);
  return *c;
}

// Pins drawn in `c` itself (not in the cells it places, whose taps name VPW too).
std::vector<PinShape> own_pins(const Cell& c, const Transform& xf) {
  std::vector<PinShape> out;
  for (const auto& [metal, pin_l, text_l] :
       {std::tuple{tech::Metal1, tech::Metal1_pin, tech::Metal1_text},
        std::tuple{tech::Metal2, tech::Metal2_pin, tech::Metal2_text}})
    for (const auto& l : c.labels())
      if (l.layer == text_l)
        for (const auto& s : c.shapes()) {
          const Rect r = s.poly.bbox();
          if (s.layer == pin_l && l.at.x >= r.x0 && l.at.x <= r.x1 && l.at.y >= r.y0 &&
              l.at.y <= r.y1)
            out.push_back({l.text, metal, xf.apply(r)});
        }
  return out;
}

Rect pin(const Cell& c, const Transform& xf, const std::string& name, geom::Layer metal) {
  std::vector<Rect> found;
  for (const auto& p : own_pins(c, xf))
    if (p.name == name && p.metal == metal) found.push_back(p.rect);
  if (found.size() != 1)
    throw std::runtime_error(c.name() + ": expected one own pin " + name + ", found " +
                             std::to_string(found.size()));
  return found.front();
}

Coord cy(const Rect& r) { return (r.y0 + r.y1) / 2; }

// A Metal2 path through the points (each leg horizontal or vertical).
void path(Cell& c, const std::vector<Point>& pts) {
  for (size_t i = 1; i < pts.size(); ++i) metal2_segment(c, pts[i - 1], pts[i]);
}

Coord height_of(const Cell& c) {
  for (const auto& s : c.shapes())
    if (s.layer == tech::prBoundary) return s.poly.bbox().height();
  return c.bbox().height();
}

}  // namespace

Cell& monitored_block(geom::Library& lib) {
  const Cell& chains = need(lib, "yb_chains_iso");
  const Cell& sn = need(lib, "yb_bbics_n");
  const Cell& sp = need(lib, "yb_bbics_p");
  Cell& block = lib.new_cell("yb_monitored");
  const Coord wc = cells::cell_width(chains), hc = height_of(chains);
  const Coord wp = cells::cell_width(sp), hp = height_of(sp), hn = height_of(sn);

  const Coord y_chains = hp + kChannel, y_n = y_chains + hc + kChannel;
  const Transform xp{Orient::R0, Point{kCellsX, 0}};
  const Transform xc{Orient::MY, Point{kCellsX + wc, y_chains}};
  const Transform xn{Orient::MX, Point{kCellsX, y_n + hn}};
  block.add_instance(sp, xp);
  block.add_instance(chains, xc);
  block.add_instance(sn, xn);
  const auto M1 = tech::Metal1, M2 = tech::Metal2;

  // The chains' own pins become the block's (IN<k>, OUT<k>, VDD, VSS).
  for (const auto& p : own_pins(chains, xc))
    if (p.metal == M2 && p.name != "VPW" && p.name != "VNW")
      cells::add_metal2_pin(block, p.rect, p.name);

  const Coord y_low = hp + kChannel / 2, y_up = y_chains + hc + kChannel / 2;
  // VPW: the chains' p-well bar leaves upwards at its left end, to the NMOS sensor's VPW_MON.
  const Rect vpw = pin(chains, xc, "VPW", M2), vpw_mon = pin(sn, xn, "VPW_MON", M2);
  const Coord vpw_x = vpw.x0 + rule::M2_a / 2;
  path(block, {{vpw_x, cy(vpw)}, {vpw_x, y_up}, {kColWell, y_up}, {kColWell, cy(vpw_mon)},
               {vpw_mon.x0 + kIntoStub, cy(vpw_mon)}});
  // VNW: the chains' NWell bar leaves downwards at its left end, to the PMOS sensor's VNW_MON.
  const Rect vnw = pin(chains, xc, "VNW", M2), vnw_mon = pin(sp, xp, "VNW_MON", M2);
  const Coord vnw_x = vnw.x0 + rule::M2_a / 2;
  path(block, {{vnw_x, cy(vnw)}, {vnw_x, y_low}, {kColWell, y_low}, {kColWell, cy(vnw_mon)},
               {vnw_mon.x0 + kIntoStub, cy(vnw_mon)}});

  // SLEEP: one wire down the left column from sensor to sensor.
  const Rect sl_n = pin(sn, xn, "SLEEP", M2), sl_p = pin(sp, xp, "SLEEP", M2);
  path(block, {{sl_n.x0 + kIntoStub, cy(sl_n)}, {kColSleep, cy(sl_n)}, {kColSleep, cy(sl_p)},
               {sl_p.x0 + kIntoStub, cy(sl_p)}});
  const Coord mid = y_chains + hc / 2;
  cells::add_metal2_pin(block, Rect(kColSleep - rule::M2_a / 2, mid - kPinLen / 2,
                                    kColSleep + rule::M2_a / 2, mid + kPinLen / 2), "SLEEP");
  // Bias references: the sensors' stubs lengthened to the bias column, pins themselves.
  for (const auto& [c, xf, name] : {std::tuple{&sn, xn, "VBN"}, std::tuple{&sp, xp, "VBP"}}) {
    const Rect s = pin(*c, xf, name, M2);
    cells::add_metal2_pin(block, Rect(kColBias - rule::M2_a / 2, s.y0, s.x0 + kIntoStub, s.y1),
                          name);
  }

  // RESET: from the NMOS sensor's right edge round the right side to the PMOS sensor's.
  const Coord reset_x = kCellsX + wp + kResetGap;
  const Rect rs_n = pin(sn, xn, "RESET", M2), rs_p = pin(sp, xp, "RESET", M2);
  path(block, {{rs_n.x1 - kIntoStub, cy(rs_n)}, {reset_x, cy(rs_n)}, {reset_x, cy(rs_p)},
               {rs_p.x1 - kIntoStub, cy(rs_p)}});
  cells::add_metal2_pin(block, Rect(reset_x - rule::M2_a / 2, mid - kPinLen / 2,
                                    reset_x + rule::M2_a / 2, mid + kPinLen / 2), "RESET");
  // Flags: each sensor's FLAG stub lengthened to the right, the pin itself.
  const Rect fl_n = pin(sn, xn, "FLAG", M2), fl_p = pin(sp, xp, "FLAG", M2);
  cells::add_metal2_pin(block, Rect(fl_n.x1 - kIntoStub, fl_n.y0, fl_n.x1 + kPinLen, fl_n.y1),
                        "FLAG_N_SIDE");
  const Coord right = reset_x + kPinLen;
  cells::add_metal2_pin(block, Rect(fl_p.x1 - kIntoStub, fl_p.y0, right, fl_p.y1), "FLAG_P_SIDE");

  // VDD: the chains' VDD strap runs on to both sensors' VDD rails (one Via1 each).
  const Rect vdd = pin(chains, xc, "VDD", M2);
  const Coord vdd_x = vdd.center().x;
  for (const Rect rail : {pin(sn, xn, "VDD", M1), pin(sp, xp, "VDD", M1)}) {
    metal2_segment(block, Point{vdd_x, cy(vdd)}, Point{vdd_x, cy(rail)});
    devices::draw_via1(block, Point{vdd_x, cy(rail)});
  }
  // VSS on Metal1: the sensors' VSS rails run left to a bar, which also meets the chains'
  // substrate tie ring (Metal1 all round the chains, at their edge).
  const Rect vss_n = pin(sn, xn, "VSS", M1), vss_p = pin(sp, xp, "VSS", M1);
  block.add_rect(M1, Rect(kVssBarX0, vss_p.y0, kVssBarX1, vss_n.y1));
  block.add_rect(M1, Rect(kVssBarX1, vss_n.y0, vss_n.x0, vss_n.y1));
  block.add_rect(M1, Rect(kVssBarX1, vss_p.y0, vss_p.x0, vss_p.y1));
  const Coord tie_w = rule::Cnt_a + 2 * rule::Cnt_c;  // the tie ring's width (block_frame)
  block.add_rect(M1, Rect(kVssBarX1, mid - kPinLen / 2, kCellsX + tie_w, mid + kPinLen / 2));

  const Rect boundary(0, 0, right + kVssBarX0, y_n + hn);
  block.add_rect(tech::prBoundary, boundary);
  return block;
}

}  // namespace yabis::blocks
