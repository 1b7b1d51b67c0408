#include "cells/row_cell.h"

#include "tech/layers.h"
#include "tech/row.h"

namespace yabis::cells {
namespace {

void add_pin(Cell& cell, Layer draw, Layer pin, Layer text, const Rect& r,
             const std::string& name) {
  cell.add_rect(draw, r);
  cell.add_rect(pin, r);
  Point c = r.center();
  c.x -= c.x % geom::kGrid;
  c.y -= c.y % geom::kGrid;
  cell.add_label(text, c, name);
}

}  // namespace

Cell& begin_row_cell(Library& lib, const std::string& name, int sites, FrameOptions opt) {
  Cell& cell = lib.new_cell(name);
  draw_row_frame(cell, sites, opt);
  return cell;
}

void draw_row_frame(Cell& cell, int sites, FrameOptions opt) {
  const Coord w = row::sites(sites);
  cell.add_rect(tech::prBoundary, Rect(0, 0, w, row::kHeight));
  add_metal1_pin(cell, Rect(0, -row::kRailHalf, w, row::kRailHalf), "VSS");
  add_metal1_pin(cell, Rect(0, row::kHeight - row::kRailHalf, w, row::kHeight + row::kRailHalf),
                 "VDD");
  // Wells and implant reach the cell edges so that neighbours merge into one region
  // (NW.b, pSD.b never see a gap between abutted cells).
  const Rect upper(0, row::kWellEdge, w, row::kHeight);
  cell.add_rect(tech::NWell, upper);
  // The NWell is the VNW bulk net; this text names it for the kit's LVS (nwell_text).
  cell.add_label(tech::NWell_text, Point{w / 2 - (w / 2) % geom::kGrid, row::kWellEdge + 200},
                 "VNW");
  if (opt.p_implant_top) cell.add_rect(tech::pSD, upper);
}

void add_metal1_pin(Cell& cell, const Rect& r, const std::string& name) {
  add_pin(cell, tech::Metal1, tech::Metal1_pin, tech::Metal1_text, r, name);
}

void add_metal2_pin(Cell& cell, const Rect& r, const std::string& name) {
  add_pin(cell, tech::Metal2, tech::Metal2_pin, tech::Metal2_text, r, name);
}

Coord cell_width(const Cell& cell) {
  for (const auto& s : cell.shapes())
    if (s.layer == tech::prBoundary) return s.poly.bbox().width();
  return cell.bbox().width();
}

}  // namespace yabis::cells
