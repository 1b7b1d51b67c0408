#include "devices/mos.h"

#include <stdexcept>

#include "devices/contacts.h"
#include "tech/layers.h"
#include "tech/rules.h"

namespace yabis::devices {
namespace {

// Column widths: an outer contacted column needs Cnt.c + Cnt.a + Cnt.f, an inner one
// Cnt.f on both sides of the contact; an uncontacted inner column is only the Gat.b space.
Coord column_width(const MosSpec& s, size_t i) {
  const bool outer = i == 0 || i + 1 == s.contacted.size();
  if (!s.contacted[i]) {
    if (outer) throw std::invalid_argument("outer diffusion column must be contacted");
    return rule::Gat_b;
  }
  return outer ? rule::Cnt_c + rule::Cnt_a + rule::Cnt_f
               : 2 * rule::Cnt_f + rule::Cnt_a;
}

}  // namespace

Coord mos_width(const MosSpec& s) {
  if (s.contacted.size() < 2) throw std::invalid_argument("a MOS needs at least one gate");
  Coord w = 0;
  for (size_t i = 0; i < s.contacted.size(); ++i) w += column_width(s, i);
  return w + static_cast<Coord>(s.contacted.size() - 1) * s.l;
}

MosGeometry draw_mos(Cell& cell, const MosSpec& s, Coord x0, Coord y0) {
  if (s.w < 150 || s.l < rule::Gat_a) throw std::invalid_argument("MOS below Wmin/Lmin");
  MosGeometry g;
  g.activ = Rect(x0, y0, x0 + mos_width(s), y0 + s.w);
  cell.add_rect(tech::Activ, g.activ);
  Coord x = x0;
  for (size_t i = 0; i < s.contacted.size(); ++i) {
    const bool outer_left = i == 0;
    const Coord cw = column_width(s, i);
    Rect col(x, y0, x + cw, y0 + s.w);
    g.columns.push_back(col);
    if (s.contacted[i] && s.draw_contacts) {
      // Contact sits Cnt.f from the gate on its right (or, for the last column, its left).
      const Coord cx0 = outer_left ? x + rule::Cnt_c : x + rule::Cnt_f;
      g.strips.push_back(draw_contact_column(cell, cx0, g.activ.y0, g.activ.y1));
    } else {
      g.strips.push_back(Rect());
    }
    x += cw;
    if (i + 1 < s.contacted.size()) {
      Rect gate(x, y0 - rule::Gat_c, x + s.l, y0 + s.w + rule::Gat_c);
      cell.add_rect(tech::GatPoly, gate);
      g.gates.push_back(gate);
      x += s.l;
    }
  }
  return g;
}

}  // namespace yabis::devices
