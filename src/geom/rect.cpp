#include "geom/rect.h"

#include <algorithm>
#include <stdexcept>

namespace yabis::geom {

Rect::Rect() = default;

Rect::Rect(Coord ax0, Coord ay0, Coord ax1, Coord ay1)
    : x0(std::min(ax0, ax1)), y0(std::min(ay0, ay1)),
      x1(std::max(ax0, ax1)), y1(std::max(ay0, ay1)) {}

Coord Rect::width() const { return x1 - x0; }
Coord Rect::height() const { return y1 - y0; }

Coord Rect::area_nm2() const {
    Coord a = 0;
    if (__builtin_mul_overflow(width(), height(), &a))
        throw std::overflow_error("Rect::area_nm2: area does not fit in int64");
    return a;
}

bool Rect::empty() const { return x0 == x1 || y0 == y1; }

Rect Rect::moved(Coord dx, Coord dy) const { return {x0 + dx, y0 + dy, x1 + dx, y1 + dy}; }

Rect Rect::grown(Coord d) const { return grown(d, d); }

Rect Rect::grown(Coord dx, Coord dy) const {
    Rect r;
    r.x0 = x0 - dx; r.x1 = x1 + dx;
    r.y0 = y0 - dy; r.y1 = y1 + dy;
    const Point c = center();
    if (r.x0 > r.x1) r.x0 = r.x1 = c.x;
    if (r.y0 > r.y1) r.y0 = r.y1 = c.y;
    return r;
}

bool Rect::contains(Point p) const {
    return p.x >= x0 && p.x <= x1 && p.y >= y0 && p.y <= y1;
}

bool Rect::contains(const Rect& r) const {
    return r.x0 >= x0 && r.x1 <= x1 && r.y0 >= y0 && r.y1 <= y1;
}

bool Rect::overlaps(const Rect& r) const {
    // max/min form so that an empty box never has area in common with anything
    return std::max(x0, r.x0) < std::min(x1, r.x1) && std::max(y0, r.y0) < std::min(y1, r.y1);
}

bool Rect::touches_or_overlaps(const Rect& r) const {
    return x0 <= r.x1 && r.x0 <= x1 && y0 <= r.y1 && r.y0 <= y1;
}

Rect Rect::united(const Rect& r) const {
    return {std::min(x0, r.x0), std::min(y0, r.y0), std::max(x1, r.x1), std::max(y1, r.y1)};
}

Point Rect::center() const { return {floor_div(x0 + x1, 2), floor_div(y0 + y1, 2)}; }

Rect Rect::centered(Point c, Coord w, Coord h) {
    const Coord ax0 = c.x - floor_div(w, 2);
    const Coord ay0 = c.y - floor_div(h, 2);
    return {ax0, ay0, ax0 + w, ay0 + h};
}

bool operator==(const Rect& a, const Rect& b) {
    return a.x0 == b.x0 && a.y0 == b.y0 && a.x1 == b.x1 && a.y1 == b.y1;
}
bool operator!=(const Rect& a, const Rect& b) { return !(a == b); }

}  // namespace yabis::geom
