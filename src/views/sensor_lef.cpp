#include "views/sensor_lef.h"

#include <map>
#include <string>

#include "tech/layers.h"
#include "views/lef_text.h"

namespace yabis::views {
namespace {
using geom::Coord;
using geom::Rect;

struct Pin {
  geom::Layer metal;
  Rect rect;
};

// Top-level pins: a pin-layer shape under a text of the same metal.
std::map<std::string, std::vector<Pin>> pins_of(const geom::Cell& c) {
  std::map<std::string, std::vector<Pin>> pins;
  const std::pair<geom::Layer, std::pair<geom::Layer, geom::Layer>> kinds[] = {
      {tech::Metal1, {tech::Metal1_pin, tech::Metal1_text}},
      {tech::Metal2, {tech::Metal2_pin, tech::Metal2_text}}};
  for (const auto& [metal, pt] : kinds)
    for (const auto& l : c.labels()) {
      if (l.layer != pt.second) continue;
      for (const auto& s : c.shapes())
        if (s.layer == pt.first && s.poly.bbox().contains(l.at))
          pins[l.text].push_back({metal, s.poly.bbox()});
    }
  return pins;
}

const char* layer_name(geom::Layer l) { return l == tech::Metal1 ? "Metal1" : "Metal2"; }

// A wire that runs on from a pin: the part under the pin is the pin, the rest obstructs.
Rect clip(Rect r, const std::vector<Rect>& pin_rects) {
  for (const auto& p : pin_rects) {
    if (p.y0 > r.y1 || p.y1 < r.y0) continue;
    if (r.x0 >= p.x0 && r.x0 < p.x1) r.x0 = p.x1;
    if (r.x1 > p.x0 && r.x1 <= p.x1) r.x1 = p.x0;
  }
  return r;
}

void write_macro(std::ostream& os, const geom::Cell& c) {
  const Rect b = boundary_of(c);
  const auto pins = pins_of(c);
  write_block_macro_head(os, c, b);
  std::map<geom::Layer, std::vector<Rect>> pin_rects;
  for (const auto& [name, ps] : pins) {
    const bool power = name == "VDD", ground = name == "VSS";
    const bool out = name == "FLAG" || name == "FLAG_N";
    // The monitored bulk is wired to the block's well and driven by it: INOUT.
    const bool bulk = name == "VPW_MON" || name == "VNW_MON";
    os << "  PIN " << name << "\n    DIRECTION "
       << (power || ground || bulk ? "INOUT" : out ? "OUTPUT" : "INPUT") << " ;\n    USE "
       << (power ? "POWER" : ground ? "GROUND" : "SIGNAL") << " ;\n    PORT\n";
    for (const auto& p : ps) {
      os << "      LAYER " << layer_name(p.metal) << " ;\n        " << rect_line(p.rect) << "\n";
      pin_rects[p.metal].push_back(p.rect);
    }
    os << "    END\n  END " << name << "\n";
  }
  // Metal1: everything between the rails; Metal2: every wire outside the pin stubs.
  const Coord rail = pin_rects[tech::Metal1].empty() ? 0 : pin_rects[tech::Metal1][0].height();
  os << "  OBS\n    LAYER Metal1 ;\n      "
     << rect_line(Rect(b.x0, b.y0 + rail, b.x1, b.y1 - rail)) << "\n    LAYER Metal2 ;\n";
  for (const auto& r : c.flat_rects(tech::Metal2)) {
    const Rect o = clip(r, pin_rects[tech::Metal2]);
    if (o.x1 > o.x0) os << "      " << rect_line(o) << "\n";
  }
  os << "  END\nEND " << c.name() << "\n\n";
}

}  // namespace

void write_sensor_lef(std::ostream& os, const std::vector<const geom::Cell*>& sensors) {
  write_library_head(os, "YABIS bulk current sensors for IHP SG13G2.");
  for (const auto* c : sensors) write_macro(os, *c);
  os << "END LIBRARY\n";
}

}  // namespace yabis::views
