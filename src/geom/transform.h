// The 8 orthogonal orientations plus an offset: p' = orient(p) + offset.
#pragma once

#include "geom/point.h"
#include "geom/polygon.h"
#include "geom/rect.h"

namespace yabis::geom {

// Rotations are counter-clockwise. MX mirrors about the x axis (y -> -y), MY about the
// y axis (x -> -x). MXR90 = MX then R90, MYR90 = MY then R90 (point maps in transform.cpp).
//
// GDS mapping: STRANS reflection is about the x axis and is applied BEFORE the ANGLE
// rotation, so every orient is (mirror_x?, quarter turns):
//   R0=(no,0) R90=(no,1) R180=(no,2) R270=(no,3) MX=(yes,0) MXR90=(yes,1) MY=(yes,2) MYR90=(yes,3)
// KLayout's Trans uses the same decomposition (M0 = MX, M45 = MXR90, M90 = MY, M135 = MYR90).
enum class Orient { R0, R90, R180, R270, MX, MY, MXR90, MYR90 };

bool is_mirrored(Orient o);           // GDS STRANS reflection bit
int quarter_turns(Orient o);          // GDS ANGLE / 90, in 0..3
Orient make_orient(bool mirror_x, int quarter_turns);  // inverse of the two above
const char* to_string(Orient o);

struct Transform {
    Orient orient = Orient::R0;
    Point offset;

    Point apply(Point p) const;
    Rect apply(const Rect& r) const;
    Polygon apply(const Polygon& poly) const;  // keeps point order (mirrors flip winding)

    // Composition: the result applies *this first, then outer.
    Transform then(const Transform& outer) const;
    Transform inverse() const;
    static Transform translate(Coord dx, Coord dy);
};

bool operator==(const Transform& a, const Transform& b);
bool operator!=(const Transform& a, const Transform& b);

}  // namespace yabis::geom
