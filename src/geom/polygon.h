// A simple polygon in DBU. Manhattan is the common case, but any simple polygon is stored.
#pragma once

#include <vector>

#include "geom/point.h"
#include "geom/rect.h"

namespace yabis::geom {

// pts lists each vertex once: no repeated closing point (the GDS writer adds it).
struct Polygon {
    std::vector<Point> pts;

    // Counter-clockwise from the lower-left corner.
    static Polygon from_rect(const Rect& r);

    Rect bbox() const;          // Rect() for a polygon without points
    bool is_manhattan() const;  // every edge, closing edge included, is horizontal or vertical
    Coord area2() const;        // twice the signed area: > 0 counter-clockwise
};

bool operator==(const Polygon& a, const Polygon& b);  // same points in the same order
bool operator!=(const Polygon& a, const Polygon& b);

}  // namespace yabis::geom
