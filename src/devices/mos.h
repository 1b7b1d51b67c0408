// A MOS primitive that owns the front-end rules: Activ, gates, diffusion contacts and the
// Metal1 strips over them. Gates run vertically; W is along y, fingers step along x.
#pragma once
#include <vector>
#include "geom/cell.h"

namespace yabis::devices {
using geom::Cell;
using geom::Coord;
using geom::Rect;

enum class MosType { N, P };

struct MosSpec {
  MosType type = MosType::N;
  Coord w = 0;                  // per finger
  Coord l = 130;                // Gat.a
  // One entry per diffusion column (fingers + 1): true = contacted (source/drain wired),
  // false = shared diffusion between series gates, drawn at the Gat.b poly space.
  std::vector<bool> contacted{true, true};
  // false: the caller places the contacts of contacted columns itself (cells routed on
  // tracks contact only where their wiring needs it); the columns keep their widths.
  bool draw_contacts = true;
};

struct MosGeometry {
  Rect activ;
  std::vector<Rect> gates;        // GatPoly stripe of each finger, end caps included
  std::vector<Rect> columns;      // diffusion column between/beside gates (x-range, activ y)
  std::vector<Rect> strips;       // Metal1 over each contacted column (empty Rect if none)
};

// Width of the Activ the spec needs, edge to edge.
Coord mos_width(const MosSpec& spec);

// Draws Activ, GatPoly, Cont and Metal1 strips with Activ's lower-left at (x0, y0).
// The P+ implant and NWell are the caller's (a row cell covers its half with them).
MosGeometry draw_mos(Cell& cell, const MosSpec& spec, Coord x0, Coord y0);

}  // namespace yabis::devices
