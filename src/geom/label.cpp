#include "geom/label.h"

namespace yabis::geom {

bool operator==(const Label& a, const Label& b) {
    return a.layer == b.layer && a.at == b.at && a.text == b.text;
}
bool operator!=(const Label& a, const Label& b) { return !(a == b); }

}  // namespace yabis::geom
