// Integer layout units: 1 DBU = 1 nm, on the IHP SG13G2 5 nm manufacturing grid.
#pragma once

#include <cstdint>

namespace yabis::geom {

using Coord = std::int64_t;  // 1 DBU = 1 nm
constexpr Coord kGrid = 5;   // manufacturing grid (nm)

// Micrometres -> nm, rounded half away from zero. Hand-rolled because llround is not
// constexpr and rule tables are written in um at compile time.
constexpr Coord um(double v) {
    const double nm = v * 1000.0;
    return nm >= 0 ? static_cast<Coord>(nm + 0.5) : -static_cast<Coord>(-nm + 0.5);
}

// True when c lies on the manufacturing grid (C++ % keeps the sign, so negatives work).
bool on_grid(Coord c);

// Floor division (rounds toward -inf), so centres of negative boxes behave like positive ones.
Coord floor_div(Coord a, Coord b);

}  // namespace yabis::geom
