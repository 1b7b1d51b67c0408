// A GDS layer/datatype pair. Kit names live in src/tech; geometry only sees numbers.
#pragma once

namespace yabis::geom {

struct Layer {
    int layer = 0;
    int datatype = 0;
};

bool operator==(const Layer& a, const Layer& b);
bool operator!=(const Layer& a, const Layer& b);
bool operator<(const Layer& a, const Layer& b);  // by layer, then datatype (std::map key)

}  // namespace yabis::geom
