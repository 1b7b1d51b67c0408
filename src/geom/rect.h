// Axis-aligned box in DBU. Closed on all sides: a box includes its edges.
#pragma once

#include "geom/point.h"

namespace yabis::geom {

// Invariant: x0 <= x1 and y0 <= y1 (the constructor swaps corners given in any order).
// A box of zero width or height is "empty": it has no area, but still has a position.
struct Rect {
    Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;

    Rect();
    Rect(Coord ax0, Coord ay0, Coord ax1, Coord ay1);

    Coord width() const;
    Coord height() const;
    // Exact in int64; throws std::overflow_error if width*height does not fit.
    Coord area_nm2() const;
    bool empty() const;  // zero width or height

    Rect moved(Coord dx, Coord dy) const;
    // Grow each side by d (negative shrinks). Shrinking past zero size collapses that
    // axis onto the (floored) centre instead of turning the box inside out.
    Rect grown(Coord d) const;
    Rect grown(Coord dx, Coord dy) const;

    bool contains(const Rect& r) const;             // r inside *this, edges may coincide
    bool contains(Point p) const;                   // p inside or on an edge (a text on a pin)
    bool overlaps(const Rect& r) const;             // intersection has positive area
    bool touches_or_overlaps(const Rect& r) const;  // shares at least one point
    Rect united(const Rect& r) const;               // bounding box of both
    Point center() const;                           // floored for odd sizes

    // Box of size w x h whose lower-left is c - (w/2, h/2) (floored); width stays exactly w.
    static Rect centered(Point c, Coord w, Coord h);
};

bool operator==(const Rect& a, const Rect& b);
bool operator!=(const Rect& a, const Rect& b);

}  // namespace yabis::geom
