#include "geom/transform.h"

#include <stdexcept>

namespace yabis::geom {

namespace {

// Integer 2x2 matrix: (x, y) -> (a x + b y, c x + d y). Composition and inversion are done
// on matrices and mapped back to an Orient, so no hand-written 8x8 table can be wrong.
struct Mat {
    int a, b, c, d;
};

constexpr Mat kMat[8] = {
    {1, 0, 0, 1},    // R0     (x, y)
    {0, -1, 1, 0},   // R90    (-y, x)
    {-1, 0, 0, -1},  // R180   (-x, -y)
    {0, 1, -1, 0},   // R270   (y, -x)
    {1, 0, 0, -1},   // MX     (x, -y)
    {-1, 0, 0, 1},   // MY     (-x, y)
    {0, 1, 1, 0},    // MXR90  (y, x)
    {0, -1, -1, 0},  // MYR90  (-y, -x)
};

Mat mat(Orient o) { return kMat[static_cast<int>(o)]; }

Orient from_mat(const Mat& m) {
    for (int i = 0; i < 8; ++i) {
        const Mat& k = kMat[i];
        if (k.a == m.a && k.b == m.b && k.c == m.c && k.d == m.d) return static_cast<Orient>(i);
    }
    throw std::logic_error("transform: matrix is not an orthogonal orientation");
}

Mat mul(const Mat& l, const Mat& r) {  // l * r: apply r first
    return {l.a * r.a + l.b * r.c, l.a * r.b + l.b * r.d,
            l.c * r.a + l.d * r.c, l.c * r.b + l.d * r.d};
}

Point mul(const Mat& m, Point p) { return {m.a * p.x + m.b * p.y, m.c * p.x + m.d * p.y}; }

}  // namespace

bool is_mirrored(Orient o) {
    return o == Orient::MX || o == Orient::MY || o == Orient::MXR90 || o == Orient::MYR90;
}

int quarter_turns(Orient o) {
    switch (o) {
        case Orient::R0: case Orient::MX: return 0;
        case Orient::R90: case Orient::MXR90: return 1;
        case Orient::R180: case Orient::MY: return 2;
        case Orient::R270: case Orient::MYR90: return 3;
    }
    return 0;
}

Orient make_orient(bool mirror_x, int turns) {
    static constexpr Orient kPlain[4] = {Orient::R0, Orient::R90, Orient::R180, Orient::R270};
    static constexpr Orient kMirr[4] = {Orient::MX, Orient::MXR90, Orient::MY, Orient::MYR90};
    const int t = ((turns % 4) + 4) % 4;
    return mirror_x ? kMirr[t] : kPlain[t];
}

const char* to_string(Orient o) {
    static const char* const kNames[8] = {"R0", "R90", "R180", "R270", "MX", "MY", "MXR90", "MYR90"};
    return kNames[static_cast<int>(o)];
}

Point Transform::apply(Point p) const { return mul(mat(orient), p) + offset; }

Rect Transform::apply(const Rect& r) const {
    const Point a = apply(Point{r.x0, r.y0});
    const Point b = apply(Point{r.x1, r.y1});
    return Rect(a.x, a.y, b.x, b.y);  // opposite corners stay opposite under these maps
}

Polygon Transform::apply(const Polygon& poly) const {
    Polygon out;
    out.pts.reserve(poly.pts.size());
    for (const Point& p : poly.pts) out.pts.push_back(apply(p));
    return out;
}

Transform Transform::then(const Transform& outer) const {
    const Mat mo = mat(outer.orient);
    return {from_mat(mul(mo, mat(orient))), mul(mo, offset) + outer.offset};
}

Transform Transform::inverse() const {
    const Mat m = mat(orient);
    const Mat t{m.a, m.c, m.b, m.d};  // orthogonal: inverse is the transpose
    return {from_mat(t), -mul(t, offset)};
}

Transform Transform::translate(Coord dx, Coord dy) { return {Orient::R0, {dx, dy}}; }

bool operator==(const Transform& a, const Transform& b) {
    return a.orient == b.orient && a.offset == b.offset;
}
bool operator!=(const Transform& a, const Transform& b) { return !(a == b); }

}  // namespace yabis::geom
