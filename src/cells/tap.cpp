#include "cells/tap.h"

#include "cells/row_cell.h"
#include "devices/contacts.h"
#include "tech/layers.h"
#include "tech/row.h"
#include "tech/rules.h"

namespace yabis::cells {
namespace {

// Three sites: the ties sit in the middle site so that the P+ implant around the ntap keeps
// pSD.a on both sides on its own, and the Metal2 pins take the outer two sites.
constexpr int kSites = 3;
constexpr Coord kWidth = row::sites(kSites);
// Tie Activ: one contact column with Cnt.c on both sides.
constexpr Coord kTieW = rule::Cnt_a + 2 * rule::Cnt_c;
constexpr Coord kTieX0 = (kWidth - kTieW) / 2;
constexpr Coord kTieX1 = kTieX0 + kTieW;
constexpr Coord kContactX = kTieX0 + rule::Cnt_c;
// Metal2 pins on the centres of the outer sites.
constexpr Coord kVnwX = row::kSite / 2;
constexpr Coord kVpwX = kWidth - row::kSite / 2;
// ntap: NW.e below the cell top, its Metal1 M1.b below the VDD rail; ptap mirrors it
// above the VSS rail.
constexpr Coord kNtapY0 = 2500, kNtapY1 = 3330;
constexpr Coord kPtapY0 = 450, kPtapY1 = 1180;

static_assert(row::kHeight - kNtapY1 >= rule::NW_e, "NW.e");
static_assert(kNtapY0 - row::kWellEdge >= rule::NW_e, "NW.e");
static_assert(row::kWellEdge - kPtapY1 >= rule::NW_f, "NW.f");
// The implant left and right of the ntap's opening stays pSD.a wide.
static_assert(kTieX0 - rule::pSD_d1 >= rule::pSD_a, "pSD.a");

// Activ with a contact column, Metal1 bar to a Via1 under the Metal2 pin at via_x.
void draw_tie(Cell& cell, Coord y0, Coord y1, Coord via_x) {
  cell.add_rect(tech::Activ, Rect(kTieX0, y0, kTieX1, y1));
  const Rect strip = devices::draw_contact_column(cell, kContactX, y0, y1);
  const Coord yc = (y0 + y1) / 2 / geom::kGrid * geom::kGrid;
  const Rect land = devices::draw_via1(cell, geom::Point{via_x, yc});
  cell.add_rect(tech::Metal1, land.united(Rect(strip.x0, land.y0, strip.x1, land.y1)));
}

}  // namespace

geom::Cell& draw_tap(geom::Library& lib) {
  FrameOptions frame;
  frame.p_implant_top = false;
  Cell& cell = begin_row_cell(lib, "yb_tap", kSites, frame);
  draw_tie(cell, kNtapY0, kNtapY1, kVnwX);
  draw_tie(cell, kPtapY0, kPtapY1, kVpwX);
  // The upper implant is continuous with the neighbours' (no pSD corner ever meets a gap
  // in a flipped row) and opens pSD.d1 around the ntap so that it stays N+.
  const Coord top = row::kHeight, edge = row::kWellEdge;
  const Coord hx0 = kTieX0 - rule::pSD_d1, hx1 = kTieX1 + rule::pSD_d1;
  const Coord hy0 = kNtapY0 - rule::pSD_d1, hy1 = kNtapY1 + rule::pSD_d1;
  cell.add_rect(tech::pSD, Rect(0, edge, hx0, top));
  cell.add_rect(tech::pSD, Rect(hx1, edge, kWidth, top));
  cell.add_rect(tech::pSD, Rect(hx0, edge, hx1, hy0));
  cell.add_rect(tech::pSD, Rect(hx0, hy1, hx1, top));
  // P+ for the ptap (pSD.c1).
  cell.add_rect(tech::pSD, Rect(kTieX0 - rule::pSD_c1, kPtapY0 - rule::pSD_c1,
                                kTieX1 + rule::pSD_c1, kPtapY1 + rule::pSD_c1));
  const Coord half = rule::M2_a / 2;
  add_metal2_pin(cell, Rect(kVnwX - half, 0, kVnwX + half, row::kHeight), "VNW");
  add_metal2_pin(cell, Rect(kVpwX - half, 0, kVpwX + half, row::kHeight), "VPW");
  return cell;
}

}  // namespace yabis::cells
