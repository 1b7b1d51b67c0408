#include "views/block_lef.h"

#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>

#include "tech/layers.h"
#include "views/lef_text.h"

namespace yabis::views {
namespace {
using geom::Coord;
using geom::Rect;

// Top-level pins only: the pins of the cells inside are not the block's.
std::map<std::string, std::vector<Rect>> block_pins(const geom::Cell& c) {
  std::map<std::string, std::vector<Rect>> pins;
  for (const auto& l : c.labels()) {
    if (l.layer != tech::Metal2_text) continue;
    for (const auto& s : c.shapes())
      if (s.layer == tech::Metal2_pin && s.poly.bbox().contains(l.at))
        pins[l.text].push_back(s.poly.bbox());
  }
  return pins;
}

// Outputs: the chains' and ring's OUT<k>, the shift register's scan-out Q, the monitored
// block's FLAG_N_SIDE / FLAG_P_SIDE.
bool is_output(const std::string& name) {
  return name.rfind("OUT", 0) == 0 || name == "Q" || name.rfind("FLAG", 0) == 0;
}

void write_macro(std::ostream& os, const geom::Cell& c) {
  const Rect b = boundary_of(c);
  const auto pins = block_pins(c);
  write_block_macro_head(os, c, b);
  for (const auto& [name, rects] : pins) {
    const bool power = name == "VDD" || name == "VNW";
    const bool ground = name == "VSS" || name == "VPW";
    const char* dir = power || ground ? "INOUT" : is_output(name) ? "OUTPUT" : "INPUT";
    os << "  PIN " << name << "\n    DIRECTION " << dir << " ;\n    USE "
       << (power ? "POWER" : ground ? "GROUND" : "SIGNAL") << " ;\n    PORT\n      LAYER Metal2 ;\n";
    for (const auto& r : rects) os << "        " << rect_line(r) << "\n";
    os << "    END\n  END " << name << "\n";
  }
  os << "  OBS\n    LAYER Metal1 ;\n      " << rect_line(b) << "\n    LAYER Metal2 ;\n";
  for (const auto& r : c.flat_rects(tech::Metal2)) {
    bool is_pin = false;
    for (const auto& [name, rects] : pins)
      for (const auto& p : rects) is_pin |= p.contains(r);
    if (!is_pin) os << "      " << rect_line(r) << "\n";
  }
  // Metal3 (the shift register's long wires) only where a block draws it.
  const auto m3 = c.flat_rects(tech::Metal3);
  if (!m3.empty()) {
    os << "    LAYER Metal3 ;\n";
    for (const auto& r : m3) os << "      " << rect_line(r) << "\n";
  }
  os << "  END\nEND " << c.name() << "\n\n";
}

}  // namespace

void write_block_lef(std::ostream& os, const std::vector<const geom::Cell*>& blocks) {
  write_library_head(os, "YABIS structures for IHP SG13G2.");
  for (const auto* c : blocks) write_macro(os, *c);
  os << "END LIBRARY\n";
}

void append_block_lef(const std::string& path, const geom::Cell& block) {
  std::stringstream text;
  text << std::ifstream(path).rdbuf();
  std::string s = text.str();
  const std::string end = "END LIBRARY\n";
  if (s.size() < end.size() || s.compare(s.size() - end.size(), end.size(), end) != 0)
    throw std::runtime_error(path + ": no END LIBRARY at its end");
  s.resize(s.size() - end.size());
  std::ofstream os(path);
  os << s;
  write_macro(os, block);
  os << end;
}

}  // namespace yabis::views
