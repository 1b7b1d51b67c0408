// Pins of a placed cell, read from its layout (a pin-layer shape under a text of the same
// metal), so blocks depend on pin names only, never on where a cell draws them.
#pragma once
#include <string>
#include <vector>
#include "geom/cell.h"

namespace yabis::blocks {

struct PinShape {
  std::string name;
  geom::Layer metal;  // drawing layer: tech::Metal1 or tech::Metal2
  geom::Rect rect;    // in the parent's coordinates
};

// Every pin shape of `cell` placed with `xf`.
std::vector<PinShape> pins_of(const geom::Cell& cell, const geom::Transform& xf);

// The single pin shape `name` on `metal`; throws std::runtime_error when there is none or
// several (a block that cannot find a pin must not guess).
geom::Rect pin_rect(const geom::Cell& cell, const geom::Transform& xf, const std::string& name,
                    geom::Layer metal);

}  // namespace yabis::blocks
