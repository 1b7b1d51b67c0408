#include <algorithm>
#include <stdexcept>

#include "check.h"
#include "geom/cell.h"
#include "geom/library.h"

using namespace yabis::geom;

namespace {
const Layer kM1{8, 0};
const Layer kM2{10, 0};
const Layer kTxt{8, 25};

bool has_rect(const std::vector<Rect>& v, const Rect& r) {
    return std::find(v.begin(), v.end(), r) != v.end();
}
}  // namespace

int main() {
    Library lib("t");
    Cell& empty = lib.new_cell("empty");
    CHECK_EQ(empty.bbox(), Rect());
    CHECK(!empty.has_shapes());
    CHECK(empty.flat_polygons(kM1).empty());

    Cell& leaf = lib.new_cell("leaf");
    leaf.add_rect(kM1, Rect(0, 0, 100, 50));
    leaf.add_rect(kM2, Rect(-20, -10, 0, 0));  // negative coordinates
    leaf.add_label(kTxt, {10, 20}, "A");
    CHECK_EQ(leaf.bbox(), Rect(-20, -10, 100, 50));
    CHECK_EQ(leaf.shapes().size(), 2u);
    CHECK_EQ(leaf.labels().size(), 1u);
    CHECK_THROWS(leaf.add_rect(kM1, Rect(0, 0, 0, 10)), std::invalid_argument);
    CHECK_THROWS(leaf.add_polygon(kM1, Polygon{{{0, 0}, {5, 5}}}), std::invalid_argument);
    CHECK_THROWS(leaf.add_instance(leaf, {}), std::invalid_argument);
    CHECK_THROWS(leaf.add_array(empty, {}, 0, 1, 0, 0), std::invalid_argument);

    // A cell holding only an empty cell has no bbox either; labels do not count.
    Cell& hollow = lib.new_cell("hollow");
    hollow.add_instance(empty, Transform::translate(500, 500));
    hollow.add_label(kTxt, {1000, 1000}, "X");
    CHECK(!hollow.has_shapes());
    CHECK_EQ(hollow.bbox(), Rect());

    // Nested: mid = leaf rotated R90 at (1000, 0); top = mid mirrored MX at (0, 5000).
    Cell& mid = lib.new_cell("mid");
    mid.add_instance(leaf, {Orient::R90, {1000, 0}});
    CHECK_EQ(mid.bbox(), Rect(950, -20, 1010, 100));
    Cell& top = lib.new_cell("top");
    top.add_instance(mid, {Orient::MX, {0, 5000}});
    top.add_instance(hollow, {});
    const std::vector<Rect> m1 = top.flat_rects(kM1);
    CHECK_EQ(m1.size(), 1u);
    CHECK(has_rect(m1, Rect(950, 4900, 1000, 5000)));
    CHECK_EQ(top.bbox(), Rect(950, 4900, 1010, 5020));
    const std::vector<Label> labels = top.flat_labels(kTxt);
    CHECK_EQ(labels.size(), 2u);  // leaf's A through mid, hollow's X
    bool saw_a = false;
    for (const Label& l : labels)
        if (l.text == "A") {
            saw_a = true;
            CHECK_EQ(l.at, (Point{980, 4990}));
        }
    CHECK(saw_a);

    // Array: 3 columns x 2 rows, pitches in parent coordinates regardless of orient.
    Cell& arr = lib.new_cell("arr");
    arr.add_array(leaf, {Orient::R180, {0, 0}}, 3, 2, 1000, -2000);
    const std::vector<Rect> am1 = arr.flat_rects(kM1);
    CHECK_EQ(am1.size(), 6u);
    for (int i = 0; i < 3; ++i)
        for (int j = 0; j < 2; ++j)
            CHECK(has_rect(am1, Rect(-100 + 1000 * i, -50 - 2000 * j, 1000 * i, -2000 * j)));
    CHECK_EQ(arr.bbox(), Rect(-100, -2050, 2020, 10));
    CHECK_EQ(arr.flat_labels(kTxt).size(), 6u);
    CHECK_EQ(arr.instances()[0].element(2, 1).offset, (Point{2000, -2000}));

    // Array of arrays, through a transform: 6 x 2 = 12 copies, bbox matches flattening.
    Cell& arr2 = lib.new_cell("arr2");
    arr2.add_array(arr, {Orient::MYR90, {-300, 700}}, 1, 2, 0, 10000);
    const std::vector<Rect> a2 = arr2.flat_rects(kM1);
    CHECK_EQ(a2.size(), 12u);
    Rect u = arr2.flat_rects(kM2)[0];
    for (const Rect& r : a2) u = u.united(r);
    for (const Rect& r : arr2.flat_rects(kM2)) u = u.united(r);
    CHECK_EQ(arr2.bbox(), u);
    CHECK_EQ(arr2.flat_polygons(kM1).size(), 12u);

    // Library: lookups, duplicates, children-first order, cycles.
    CHECK_THROWS(lib.new_cell("leaf"), std::invalid_argument);
    CHECK(lib.find("mid") == &mid);
    CHECK(lib.find("nope") == nullptr);
    const Library& clib = lib;
    CHECK(clib.find("top") == &top);
    CHECK_EQ(lib.cells().size(), 7u);
    const std::vector<const Cell*> under = lib.cells_under(top);
    CHECK_EQ(under.size(), 5u);  // top, mid, leaf, hollow, empty
    CHECK(under.back() == &top);
    auto pos = [&](const Cell* c) { return std::find(under.begin(), under.end(), c) - under.begin(); };
    CHECK(pos(&leaf) < pos(&mid));
    CHECK(pos(&empty) < pos(&hollow));
    const std::vector<const Cell*> all = lib.cells_bottom_up();
    CHECK_EQ(all.size(), 7u);
    for (const Cell* c : all)
        for (const Instance& i : c->instances())
            CHECK(std::find(all.begin(), all.end(), i.cell) <
                  std::find(all.begin(), all.end(), c));

    Library cyc("cyc");
    Cell& a = cyc.new_cell("a");
    Cell& b = cyc.new_cell("b");
    a.add_instance(b, {});
    b.add_instance(a, {});
    CHECK_THROWS(cyc.cells_under(a), std::logic_error);
    // translate moves shapes, labels and instance origins alike; the bbox follows.
    {
        Cell& child = lib.new_cell("tr_child");
        child.add_rect(kM1, Rect(0, 0, 10, 10));
        Cell& moved = lib.new_cell("tr_parent");
        moved.add_rect(kM2, Rect(-50, -40, 0, 0));
        moved.add_label(kTxt, {-5, -5}, "P");
        moved.add_instance(child, Transform{Orient::MX, {100, 0}});
        moved.translate(50, 40);
        CHECK_EQ(moved.bbox(), Rect(0, 0, 160, 40));  // child MX at (150, 40): (150,30)-(160,40)
        CHECK_EQ(moved.labels()[0].at, (Point{45, 35}));
        CHECK_EQ(moved.instances()[0].xf.offset, (Point{150, 40}));
        CHECK(moved.instances()[0].xf.orient == Orient::MX);
    }
    return yabis_test::report("geom_cell");
}
