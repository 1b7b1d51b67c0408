#include "sample_library.h"

using namespace yabis::geom;

namespace yabis_test {

std::unique_ptr<Library> make_sample_library() {
    auto lib = std::make_unique<Library>("YABIS_GEOM_TEST");
    Cell& empty = lib->new_cell("empty");

    Cell& leaf = lib->new_cell("leaf");
    leaf.add_rect(kMetal1, Rect(-100, -50, 400, 200));
    leaf.add_polygon(kActiv, Polygon{{{0, 0}, {300, 0}, {300, 100}, {100, 100}, {100, 400}, {0, 400}}});
    leaf.add_polygon(kGatPoly, Polygon{{{-200, -200}, {0, -200}, {-200, 0}}});
    leaf.add_label(kMetal1Text, {50, 75}, "A");       // odd length: padded
    leaf.add_label(kMetal1Text, {-45, 300}, "VDD!");  // even length

    Cell& mid = lib->new_cell("mid");
    mid.add_rect(kMetal2, Rect(0, 0, 1000, 500));
    mid.add_instance(leaf, {Orient::MXR90, {2000, -1000}});
    mid.add_label(kMetal2Text, {500, 250}, "MID_NET");

    Cell& top = lib->new_cell("top");
    const Orient all[8] = {Orient::R0, Orient::R90, Orient::R180, Orient::R270,
                           Orient::MX, Orient::MY,  Orient::MXR90, Orient::MYR90};
    for (int k = 0; k < 8; ++k) top.add_instance(leaf, {all[k], {5000 * k, 10000}});
    top.add_array(leaf, {Orient::R90, {-20000, -20000}}, 3, 2, 2000, 3000);
    top.add_array(leaf, {Orient::MY, {40000, 0}}, 1, 4, 0, -1500);
    top.add_array(leaf, {Orient::MXR90, {-5000, 30000}}, 2, 1, -2500, 0);
    top.add_instance(mid, {Orient::MY, {-10000, -30000}});
    top.add_instance(empty, {});
    top.add_rect(kMetal1, Rect(-30000, -40000, -25000, -35000));
    top.add_label(kMetal1Text, {-27500, -37500}, "TOP");

    Cell& unused = lib->new_cell("unused");
    unused.add_rect(kMetal1, Rect(0, 0, 480, 3780));
    return lib;
}

}  // namespace yabis_test
