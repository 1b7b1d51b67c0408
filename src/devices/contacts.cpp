#include "devices/contacts.h"

#include <stdexcept>

#include "tech/layers.h"
#include "tech/rules.h"

namespace yabis::devices {

Rect draw_contact_column(Cell& cell, Coord cx0, Coord y0, Coord y1) {
  const Coord usable = (y1 - y0) - 2 * rule::Cnt_c;
  const Coord pitch = rule::Cnt_a + rule::Cnt_b;
  if (usable < rule::Cnt_a) throw std::invalid_argument("Activ too narrow for a contact");
  const int n = static_cast<int>((usable + rule::Cnt_b) / pitch);
  const Coord span = n * rule::Cnt_a + (n - 1) * rule::Cnt_b;
  // Centre the column, rounded down to the grid so both ends stay on it.
  Coord first = y0 + rule::Cnt_c + (usable - span) / 2;
  first -= first % geom::kGrid;
  for (int k = 0; k < n; ++k) {
    const Coord cy = first + k * pitch;
    cell.add_rect(tech::Cont, Rect(cx0, cy, cx0 + rule::Cnt_a, cy + rule::Cnt_a));
  }
  Rect strip(cx0, first - rule::M1_c1, cx0 + rule::Cnt_a,
             first + span + rule::M1_c1);
  cell.add_rect(tech::Metal1, strip);
  return strip;
}

Rect draw_poly_contact(Cell& cell, Point c) {
  const Coord h = rule::Cnt_a / 2;
  cell.add_rect(tech::Cont, Rect(c.x - h, c.y - h, c.x + h, c.y + h));
  const Coord p = h + rule::Cnt_d;
  Rect pad(c.x - p, c.y - p, c.x + p, c.y + p);
  cell.add_rect(tech::GatPoly, pad);
  return pad;
}

Rect draw_via1(Cell& cell, Point c) {
  const Coord h = rule::V1_a / 2;
  cell.add_rect(tech::Via1, Rect(c.x - h, c.y - h, c.x + h, c.y + h));
  Rect m1(c.x - h - rule::V1_c, c.y - h - rule::V1_c1, c.x + h + rule::V1_c, c.y + h + rule::V1_c1);
  cell.add_rect(tech::Metal1, m1);
  return m1;
}

}  // namespace yabis::devices
