// A text label: pin names for LVS and LEF live on the kit's pin/text layers.
#pragma once

#include <string>

#include "geom/layer.h"
#include "geom/point.h"

namespace yabis::geom {

struct Label {
    Layer layer;  // GDS layer / texttype
    Point at;
    std::string text;
};

bool operator==(const Label& a, const Label& b);
bool operator!=(const Label& a, const Label& b);

}  // namespace yabis::geom
