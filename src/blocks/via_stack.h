// Vias from a placed cell's Metal1 pin up to Metal2 and Metal3 for blocks whose cells draw
// Metal2 of their own (the flip-flops' clock lines): the site is searched inside the pin's
// shapes, clear of the Metal2 and Via1 around it, so no cell coordinate is hard-coded.
#pragma once
#include <optional>
#include <vector>
#include "geom/cell.h"

namespace yabis::blocks {
using geom::Cell;
using geom::Coord;
using geom::Point;
using geom::Rect;

// A Via1 centre and the direction of its landings' long side (the V1.c1 / M2.c1 end caps).
struct ViaSite {
  Point c;
  bool along_x = false;
  // Metal2 added to the landing so that a via stack with no Metal2 wire of its own keeps
  // M2.d (empty when not asked for).
  std::optional<Rect> metal2_pad;
};

// What a via must keep clear of: Metal2 by M2.b, Via1 by V1.b.
struct ViaKeepout {
  std::vector<Rect> metal2;
  std::vector<Rect> via1;
};

// Via1 landings of a site: Metal1 (V1.c sides, V1.c1 ends) and Metal2 (M2.c, M2.c1).
Rect metal1_landing(const ViaSite& s);
Rect metal2_landing(const ViaSite& s);

// The site nearest `wish` (5 nm grid, both orientations) whose Metal1 landing lies wholly
// inside the union of `pin` and whose Metal2 landing and via keep M2.b / V1.b from `keep`.
// With `min_area`, the Metal2 landing must also grow to M2.d by a bar M2.a wide inside
// the landing's width (or the landing itself lengthened), clear of `keep` too.
// std::nullopt when the pin has none.
std::optional<ViaSite> find_via_site(const std::vector<Rect>& pin, const ViaKeepout& keep,
                                     Point wish, bool min_area = false);

// Via1 with both landings at `s`; with `to_metal3` also Via2 on top and its Metal3 landing
// (the Metal2 landing already holds V2.c / V2.c1). Stacked vias are legal in SG13G2.
void draw_via_stack(Cell& cell, const ViaSite& s, bool to_metal3);

// A bare Via2 cut at c: the Metal2 and Metal3 wires through it give the enclosures.
void draw_via2(Cell& cell, Point c);

// Metal3 rectangle of width M3.a along the axis-aligned segment a-b, with end caps that
// enclose a Via2 at either end (M3.c1).
Rect metal3_segment(Cell& cell, Point a, Point b);

}  // namespace yabis::blocks
