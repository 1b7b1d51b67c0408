#include "geom/polygon.h"

#include <algorithm>

namespace yabis::geom {

Polygon Polygon::from_rect(const Rect& r) {
    return Polygon{{{r.x0, r.y0}, {r.x1, r.y0}, {r.x1, r.y1}, {r.x0, r.y1}}};
}

Rect Polygon::bbox() const {
    if (pts.empty()) return Rect();
    Rect b(pts[0].x, pts[0].y, pts[0].x, pts[0].y);
    for (const Point& p : pts) b = b.united(Rect(p.x, p.y, p.x, p.y));
    return b;
}

bool Polygon::is_manhattan() const {
    for (std::size_t i = 0; i < pts.size(); ++i) {
        const Point& a = pts[i];
        const Point& b = pts[(i + 1) % pts.size()];
        if (a.x != b.x && a.y != b.y) return false;
    }
    return true;
}

Coord Polygon::area2() const {
    Coord s = 0;
    for (std::size_t i = 0; i < pts.size(); ++i) {
        const Point& a = pts[i];
        const Point& b = pts[(i + 1) % pts.size()];
        s += a.x * b.y - b.x * a.y;
    }
    return s;
}

bool operator==(const Polygon& a, const Polygon& b) { return a.pts == b.pts; }
bool operator!=(const Polygon& a, const Polygon& b) { return !(a == b); }

}  // namespace yabis::geom
