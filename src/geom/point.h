// A point (or displacement) in DBU.
#pragma once

#include "geom/units.h"

namespace yabis::geom {

struct Point {
    Coord x = 0, y = 0;
};

bool operator==(const Point& a, const Point& b);
bool operator!=(const Point& a, const Point& b);
bool operator<(const Point& a, const Point& b);  // by x, then y (sorting, std::set)
Point operator+(const Point& a, const Point& b);
Point operator-(const Point& a, const Point& b);
Point operator-(const Point& a);

}  // namespace yabis::geom
