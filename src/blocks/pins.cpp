#include "blocks/pins.h"

#include <stdexcept>

#include "tech/layers.h"

namespace yabis::blocks {
using geom::Layer;
using geom::Rect;

namespace {

void collect(const geom::Cell& cell, const geom::Transform& xf, Layer metal, Layer pin,
             Layer text, std::vector<PinShape>& out) {
  const auto rects = cell.flat_rects(pin);
  for (const auto& label : cell.flat_labels(text))
    for (const auto& r : rects)
      if (r.contains(label.at)) out.push_back({label.text, metal, xf.apply(r)});
}

}  // namespace

std::vector<PinShape> pins_of(const geom::Cell& cell, const geom::Transform& xf) {
  std::vector<PinShape> out;
  collect(cell, xf, tech::Metal1, tech::Metal1_pin, tech::Metal1_text, out);
  collect(cell, xf, tech::Metal2, tech::Metal2_pin, tech::Metal2_text, out);
  return out;
}

Rect pin_rect(const geom::Cell& cell, const geom::Transform& xf, const std::string& name,
              Layer metal) {
  std::vector<Rect> found;
  for (const auto& p : pins_of(cell, xf))
    if (p.name == name && p.metal == metal) found.push_back(p.rect);
  if (found.size() != 1)
    throw std::runtime_error(cell.name() + ": expected one pin shape " + name + ", found " +
                             std::to_string(found.size()));
  return found.front();
}

}  // namespace yabis::blocks
