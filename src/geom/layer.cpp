#include "geom/layer.h"

namespace yabis::geom {

bool operator==(const Layer& a, const Layer& b) {
    return a.layer == b.layer && a.datatype == b.datatype;
}
bool operator!=(const Layer& a, const Layer& b) { return !(a == b); }
bool operator<(const Layer& a, const Layer& b) {
    return a.layer != b.layer ? a.layer < b.layer : a.datatype < b.datatype;
}

}  // namespace yabis::geom
