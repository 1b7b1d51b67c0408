#include "check.h"
#include "geom/polygon.h"

using namespace yabis::geom;

int main() {
    const Polygon p = Polygon::from_rect(Rect(10, 20, -30, -40));
    CHECK_EQ(p.pts.size(), 4u);
    CHECK_EQ(p.pts[0], (Point{-30, -40}));
    CHECK_EQ(p.pts[2], (Point{10, 20}));
    CHECK_EQ(p.bbox(), Rect(-30, -40, 10, 20));
    CHECK(p.is_manhattan());
    CHECK_EQ(p.area2(), 2 * 40 * 60);  // counter-clockwise: positive

    const Polygon ell{{{0, 0}, {30, 0}, {30, 10}, {10, 10}, {10, 40}, {0, 40}}};
    CHECK(ell.is_manhattan());
    CHECK_EQ(ell.bbox(), Rect(0, 0, 30, 40));
    CHECK_EQ(ell.area2(), 2 * (30 * 10 + 10 * 30));

    const Polygon tri{{{0, 0}, {10, 0}, {0, 10}}};
    CHECK(!tri.is_manhattan());
    // Closing edge counts: this staircase's closing edge is diagonal.
    const Polygon open{{{0, 0}, {10, 0}, {10, 10}, {20, 10}}};
    CHECK(!open.is_manhattan());

    Polygon cw = tri;
    std::swap(cw.pts[1], cw.pts[2]);
    CHECK(cw.area2() < 0);

    CHECK_EQ(Polygon{}.bbox(), Rect());
    CHECK(Polygon{}.is_manhattan());
    CHECK(ell == ell);
    CHECK(ell != tri);
    return yabis_test::report("geom_polygon");
}
