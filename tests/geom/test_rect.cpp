#include <stdexcept>

#include "check.h"
#include "geom/rect.h"

using namespace yabis::geom;

int main() {
    // Constructor normalises corners given in any order.
    const Rect r(100, 50, -20, -10);
    CHECK_EQ(r, Rect(-20, -10, 100, 50));
    CHECK_EQ(r.width(), 120);
    CHECK_EQ(r.height(), 60);
    CHECK_EQ(r.area_nm2(), 7200);
    CHECK(!r.empty());

    // Default and degenerate rects are empty but keep their position.
    CHECK(Rect().empty());
    CHECK_EQ(Rect().area_nm2(), 0);
    const Rect line(0, 5, 10, 5);
    CHECK(line.empty());
    CHECK_EQ(line.width(), 10);

    // Area beyond 32 bits, and overflow detection.
    const Rect big(0, 0, 3000000000LL, 3000000000LL);
    CHECK_EQ(big.area_nm2(), 9000000000000000000LL);
    const Rect huge(-4000000000LL, -4000000000LL, 4000000000LL, 4000000000LL);
    CHECK_THROWS(huge.area_nm2(), std::overflow_error);

    CHECK_EQ(r.moved(20, 10), Rect(0, 0, 120, 60));
    CHECK_EQ(r.grown(5), Rect(-25, -15, 105, 55));
    CHECK_EQ(r.grown(5, 0), Rect(-25, -10, 105, 50));
    CHECK_EQ(r.grown(-10), Rect(-10, 0, 90, 40));
    // Shrinking past zero collapses onto the centre instead of inverting.
    const Rect collapsed = Rect(0, 0, 10, 100).grown(-20);
    CHECK_EQ(collapsed, Rect(5, 20, 5, 80));
    CHECK(collapsed.empty());

    const Rect a(0, 0, 10, 10);
    CHECK(a.contains(a));
    CHECK(a.contains(Rect(2, 2, 8, 8)));
    CHECK(!a.contains(Rect(2, 2, 11, 8)));
    CHECK(a.contains(Point{10, 0}));                    // a corner is on the box
    CHECK(a.contains(Point{5, 5}));
    CHECK(!a.contains(Point{11, 5}));
    CHECK(!a.contains(Point{5, -1}));
    CHECK(a.overlaps(Rect(5, 5, 15, 15)));
    CHECK(!a.overlaps(Rect(10, 0, 20, 10)));           // shared edge: no area
    CHECK(a.touches_or_overlaps(Rect(10, 0, 20, 10)));
    CHECK(a.touches_or_overlaps(Rect(10, 10, 20, 20)));  // corner
    CHECK(!a.touches_or_overlaps(Rect(11, 0, 20, 10)));
    CHECK(!a.overlaps(Rect(5, 5, 5, 8)));               // empty rect inside: no area
    CHECK(a.overlaps(Rect(-5, -5, 15, 15)));            // enclosing

    CHECK_EQ(a.united(Rect(-5, 20, -1, 30)), Rect(-5, 0, 10, 30));
    CHECK_EQ(a.center(), (Point{5, 5}));
    CHECK_EQ(Rect(-5, -5, 0, 0).center(), (Point{-3, -3}));  // floored, not truncated
    CHECK_EQ(Rect::centered({0, 0}, 10, 20), Rect(-5, -10, 5, 10));
    CHECK_EQ(Rect::centered({-100, 50}, 5, 5).width(), 5);
    CHECK_EQ(Rect::centered({-100, 50}, 5, 5), Rect(-102, 48, -97, 53));
    return yabis_test::report("geom_rect");
}
