#include <string>

#include "check.h"
#include "geom/transform.h"

using namespace yabis::geom;

namespace {

const Orient kAll[8] = {Orient::R0, Orient::R90, Orient::R180, Orient::R270,
                        Orient::MX, Orient::MY,  Orient::MXR90, Orient::MYR90};

// Reference model written independently of transform.cpp: GDS order, mirror about x
// first, then quarter turns counter-clockwise.
Point gds_model(bool mirror, int turns, Point p) {
    if (mirror) p.y = -p.y;
    for (int i = 0; i < turns; ++i) p = {-p.y, p.x};
    return p;
}

}  // namespace

int main() {
    // Each orientation on an asymmetric point, as the enum's comment defines it.
    const Point p{2, 1};
    auto at = [&](Orient o) { return Transform{o, {}}.apply(p); };
    CHECK_EQ(at(Orient::R0), (Point{2, 1}));
    CHECK_EQ(at(Orient::R90), (Point{-1, 2}));
    CHECK_EQ(at(Orient::R180), (Point{-2, -1}));
    CHECK_EQ(at(Orient::R270), (Point{1, -2}));
    CHECK_EQ(at(Orient::MX), (Point{2, -1}));
    CHECK_EQ(at(Orient::MY), (Point{-2, 1}));
    CHECK_EQ(at(Orient::MXR90), (Point{1, 2}));
    CHECK_EQ(at(Orient::MYR90), (Point{-1, -2}));

    // MXR90 is MX then R90; MYR90 is MY then R90.
    const Transform r90{Orient::R90, {}};
    CHECK((Transform{Orient::MX, {}}.then(r90).orient == Orient::MXR90));
    CHECK((Transform{Orient::MY, {}}.then(r90).orient == Orient::MYR90));

    // GDS decomposition agrees with the point maps, and round-trips through make_orient.
    for (Orient o : kAll) {
        CHECK_EQ(make_orient(is_mirrored(o), quarter_turns(o)), o);
        for (Point q : {Point{2, 1}, Point{-7, 3}, Point{0, 5}})
            CHECK((Transform{o, {}}.apply(q) == gds_model(is_mirrored(o), quarter_turns(o), q)));
    }
    CHECK_EQ(make_orient(false, -1), Orient::R270);
    CHECK_EQ(make_orient(true, 6), Orient::MY);

    // Offset is added after the orientation.
    const Transform t{Orient::R90, {100, -50}};
    CHECK_EQ(t.apply(Point{10, 0}), (Point{100, -40}));
    CHECK_EQ(Transform::translate(3, -4).apply(Point{1, 1}), (Point{4, -3}));

    // Composition and inverse, for every pair, with offsets.
    const Point probes[3] = {{0, 0}, {13, -7}, {-250, 1000}};
    for (Orient a : kAll) {
        const Transform ta{a, {35, -10}};
        const Transform inv = ta.inverse();
        CHECK_EQ(ta.then(inv), Transform{});
        CHECK_EQ(inv.then(ta), Transform{});
        for (Point q : probes) CHECK_EQ(inv.apply(ta.apply(q)), q);
        for (Orient b : kAll) {
            const Transform tb{b, {-5, 400}};
            const Transform ab = ta.then(tb);
            for (Point q : probes) CHECK_EQ(ab.apply(q), tb.apply(ta.apply(q)));
            CHECK_EQ(ab.inverse(), tb.inverse().then(ta.inverse()));
            // Associativity with a third transform.
            const Transform tc{Orient::MXR90, {7, 9}};
            CHECK_EQ(ab.then(tc), ta.then(tb.then(tc)));
        }
    }

    // Rects stay normalised; polygons keep point order and round-trip exactly.
    const Rect r(0, 0, 30, 10);
    CHECK_EQ((Transform{Orient::R90, {}}.apply(r)), Rect(-10, 0, 0, 30));
    CHECK_EQ((Transform{Orient::MY, {5, 5}}.apply(r)), Rect(-25, 5, 5, 15));
    const Polygon ell{{{0, 0}, {30, 0}, {30, 10}, {10, 10}, {10, 40}, {0, 40}}};
    for (Orient o : kAll) {
        const Transform x{o, {-1000, 555}};
        const Polygon moved = x.apply(ell);
        CHECK_EQ(moved.pts.size(), ell.pts.size());
        CHECK_EQ(x.inverse().apply(moved), ell);
        CHECK_EQ(moved.bbox(), x.apply(ell.bbox()));
        CHECK_EQ(moved.area2() > 0, !is_mirrored(o));  // mirrors flip the winding
    }
    CHECK(std::string(to_string(Orient::MYR90)) == "MYR90");
    return yabis_test::report("geom_transform");
}
