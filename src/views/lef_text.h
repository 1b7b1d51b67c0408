// LEF number and RECT formatting shared by the row-cell and block LEF writers.
#pragma once

#include <cstdio>
#include <string>

#include "geom/rect.h"

namespace yabis::views {

// nm -> microns with the three decimals LEF's DATABASE MICRONS 1000 can hold.
inline std::string um(geom::Coord v) {
  char buf[32];
  std::snprintf(buf, sizeof buf, "%.3f", static_cast<double>(v) / 1000.0);
  return buf;
}

inline std::string rect_line(const geom::Rect& r) {
  return "RECT " + um(r.x0) + " " + um(r.y0) + " " + um(r.x1) + " " + um(r.y1) + " ;";
}

}  // namespace yabis::views
