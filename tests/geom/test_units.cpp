#include "check.h"
#include "geom/units.h"

using namespace yabis::geom;

int main() {
    static_assert(um(0.48) == 480, "um is constexpr and rounds");
    static_assert(um(-0.48) == -480, "negative");
    CHECK_EQ(um(3.78), 3780);
    CHECK_EQ(um(0.0004), 0);
    CHECK_EQ(um(0.0005), 1);     // half rounds away from zero
    CHECK_EQ(um(-0.0005), -1);
    CHECK_EQ(um(0.0), 0);
    CHECK_EQ(um(1e6), 1000000000);
    CHECK(on_grid(0));
    CHECK(on_grid(5));
    CHECK(on_grid(-5));
    CHECK(!on_grid(3));
    CHECK(!on_grid(-3));
    CHECK(!on_grid(7));
    CHECK_EQ(floor_div(7, 2), 3);
    CHECK_EQ(floor_div(-7, 2), -4);
    CHECK_EQ(floor_div(-8, 2), -4);
    return yabis_test::report("geom_units");
}
