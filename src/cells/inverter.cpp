#include "cells/inverter.h"

#include <vector>

#include "cells/row_cell.h"
#include "cells/stack_geometry.h"
#include "devices/contacts.h"
#include "devices/mos.h"
#include "tech/layers.h"
#include "tech/row.h"
#include "tech/rules.h"

namespace yabis::cells {
using devices::MosSpec;
using devices::MosType;

geom::Cell& draw_inverter(geom::Library& lib, const std::string& name, int fingers) {
  const std::vector<bool> all_contacted(fingers + 1, true);
  const MosSpec nmos{MosType::N, stack::kNmosW, rule::Gat_a, all_contacted};
  const MosSpec pmos{MosType::P, stack::kPmosW, rule::Gat_a, all_contacted};
  const Coord activ_w = devices::mos_width(nmos);
  const int sites = static_cast<int>(
      (activ_w + 2 * stack::kActivEdgeMargin + row::kSite - 1) / row::kSite);
  Cell& cell = begin_row_cell(lib, name, sites);
  const Coord x0 = (row::sites(sites) - activ_w) / 2 / geom::kGrid * geom::kGrid;

  const auto n = devices::draw_mos(cell, nmos, x0, stack::kNmosY0);
  const auto p = devices::draw_mos(cell, pmos, x0, stack::kPmosY0);

  // Even columns are sources: strap each to its rail.
  for (size_t i = 0; i < n.strips.size(); i += 2) {
    const Rect& ns = n.strips[i];
    cell.add_rect(tech::Metal1, Rect(ns.x0, 0, ns.x1, ns.y1));
    const Rect& ps = p.strips[i];
    cell.add_rect(tech::Metal1, Rect(ps.x0, ps.y0, ps.x1, row::kHeight));
  }
  // Odd columns are drains: one vertical strip each, joined at mid height into pin Y.
  Rect y_pin;
  for (size_t i = 1; i < n.strips.size(); i += 2) {
    Rect d(n.strips[i].x0, n.strips[i].y0, n.strips[i].x1, p.strips[i].y1);
    y_pin = y_pin.empty() ? d : y_pin.united(d);
    if (i == 1) add_metal1_pin(cell, d, "Y");
    else cell.add_rect(tech::Metal1, d);
  }
  if (fingers > 2) {
    // The bar crosses source columns between their N and P strips, level with pin A.
    const Coord yc = stack::kPolyContactY;
    cell.add_rect(tech::Metal1, Rect(y_pin.x0, yc - rule::M1_a / 2, y_pin.x1, yc + rule::M1_a / 2));
  }

  // Gates: one poly bar joins every finger between the rows; the contact sits left of the
  // first gate so that pin A's Metal1 stays clear of the drain strips (M1.b).
  const Coord yc = stack::kPolyContactY;
  const Coord pad_half = rule::Cnt_a / 2 + rule::Cnt_d;
  const Rect& g0 = n.gates.front();
  const Coord cx = g0.x0 + rule::Gat_a / 2 - 2 * pad_half + rule::Gat_a / 2 - 5;
  const Rect pad = devices::draw_poly_contact(cell, geom::Point{cx, yc});
  cell.add_rect(tech::GatPoly, Rect(pad.x1 - 10, yc - pad_half, n.gates.back().x1, yc + pad_half));
  for (size_t g = 0; g < n.gates.size(); ++g)
    cell.add_rect(tech::GatPoly, Rect(n.gates[g].x0, n.gates[g].y1, n.gates[g].x1, p.gates[g].y0));
  // Pin A: wide enough in both directions for M1.d and for a Via1 from above.
  add_metal1_pin(cell, Rect(cx - 210, yc - 230, cx + 80, yc + 230), "A");
  return cell;
}

}  // namespace yabis::cells
