#include "cells/pin_nets.h"

#include <algorithm>

#include "tech/layers.h"
#include "tech/rules.h"

namespace yabis::cells {
namespace {
using geom::Rect;

bool connects(const Rect& a, const Rect& b) {
  const auto ox = std::min(a.x1, b.x1) - std::max(a.x0, b.x0);
  const auto oy = std::min(a.y1, b.y1) - std::max(a.y0, b.y0);
  return ox >= 0 && oy >= 0 && (ox > 0 || oy > 0);
}

void extend(geom::Cell& cell, geom::Layer draw, geom::Layer pin, geom::Layer text) {
  const auto drawn = cell.flat_rects(draw);
  auto pins = cell.flat_rects(pin);
  for (const auto& label : cell.flat_labels(text))
    for (const auto& r : connected_rects(drawn, label.at))
      if (std::none_of(pins.begin(), pins.end(), [&](const Rect& p) { return p.contains(r); })) {
        cell.add_rect(pin, r);
        pins.push_back(r);
      }
}

}  // namespace

std::vector<Rect> connected_rects(const std::vector<Rect>& rects, geom::Point seed) {
  std::vector<bool> in(rects.size(), false);
  std::vector<size_t> todo;
  for (size_t i = 0; i < rects.size(); ++i)
    if (rects[i].contains(seed)) { in[i] = true; todo.push_back(i); }
  while (!todo.empty()) {
    const size_t i = todo.back();
    todo.pop_back();
    for (size_t j = 0; j < rects.size(); ++j)
      if (!in[j] && connects(rects[i], rects[j])) { in[j] = true; todo.push_back(j); }
  }
  std::vector<Rect> out;
  for (size_t i = 0; i < rects.size(); ++i)
    if (in[i]) out.push_back(rects[i]);
  return out;
}

void fill_column_notches(geom::Cell& cell) {
  const auto rs = cell.flat_rects(tech::Metal1);
  std::vector<Rect> fills;
  for (const auto& a : rs)
    for (const auto& b : rs) {
      if (a.x0 != b.x0 || a.x1 != b.x1 || b.y0 <= a.y1 || b.y0 - a.y1 > rule::M1_b) continue;
      const Rect gap(a.x0, a.y1, a.x1, b.y0);
      const bool bridged = std::any_of(rs.begin(), rs.end(), [&](const Rect& c) {
        return c.y0 <= gap.y0 && c.y1 >= gap.y1 && c.x1 > gap.x0 && c.x0 < gap.x1;
      });
      if (bridged && std::find(fills.begin(), fills.end(), gap) == fills.end()) fills.push_back(gap);
    }
  for (const auto& f : fills) cell.add_rect(tech::Metal1, f);
}

void extend_pins_to_nets(geom::Cell& cell) {
  extend(cell, tech::Metal1, tech::Metal1_pin, tech::Metal1_text);
  extend(cell, tech::Metal2, tech::Metal2_pin, tech::Metal2_text);
}

}  // namespace yabis::cells
