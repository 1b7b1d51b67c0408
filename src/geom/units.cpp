#include "geom/units.h"

namespace yabis::geom {

bool on_grid(Coord c) { return c % kGrid == 0; }

Coord floor_div(Coord a, Coord b) {
    Coord q = a / b;
    if ((a % b != 0) && ((a < 0) != (b < 0))) --q;
    return q;
}

}  // namespace yabis::geom
