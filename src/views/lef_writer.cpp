#include "views/lef_writer.h"

#include <algorithm>
#include <cstdio>
#include <map>
#include <string>

#include "cells/pin_nets.h"
#include "cells/row_cell.h"
#include "tech/layers.h"
#include "views/lef_text.h"
#include "tech/row.h"

namespace yabis::views {
namespace {
using geom::Coord;
using geom::Layer;
using geom::Rect;

struct PinGeometry {
  std::string layer_name;
  std::vector<Rect> rects;
};

// Pin shapes of one metal: the pin-layer rectangles connected to the one holding the pin's
// text (the generator puts the pin's whole net on the pin layer: extend_pins_to_nets).
void collect_pins(const geom::Cell& cell, Layer pin, Layer text, const std::string& lef_layer,
                  std::map<std::string, PinGeometry>& pins) {
  const auto rects = cell.flat_rects(pin);
  for (const auto& label : cell.flat_labels(text))
    for (const auto& r : cells::connected_rects(rects, label.at)) {
      auto& g = pins[label.text];
      g.layer_name = lef_layer;
      if (std::find(g.rects.begin(), g.rects.end(), r) == g.rects.end()) g.rects.push_back(r);
    }
}

std::string use_of(const std::string& pin) {
  if (pin == "VDD" || pin == "VNW") return "POWER";
  if (pin == "VSS" || pin == "VPW") return "GROUND";
  return "SIGNAL";
}

const char* class_of(cells::CellClass c) {
  switch (c) {
    case cells::CellClass::WellTap: return "CORE WELLTAP";
    case cells::CellClass::Spacer: return "CORE SPACER";
    default: return "CORE";
  }
}

void write_macro(std::ostream& os, const cells::CellEntry& e) {
  const geom::Cell& c = *e.cell;
  std::map<std::string, PinGeometry> pins;
  collect_pins(c, tech::Metal1_pin, tech::Metal1_text, "Metal1", pins);
  collect_pins(c, tech::Metal2_pin, tech::Metal2_text, "Metal2", pins);
  if (e.bulk_pins)
    for (const char* bulk : {"VNW", "VPW"}) pins.try_emplace(bulk);  // well-only: no metal

  os << "MACRO " << c.name() << "\n  CLASS " << class_of(e.cls) << " ;\n  ORIGIN 0 0 ;\n"
     << "  FOREIGN " << c.name() << " 0 0 ;\n  SIZE " << um(cells::cell_width(c)) << " BY "
     << um(row::kHeight) << " ;\n  SYMMETRY X Y ;\n  SITE CoreSite ;\n";
  for (const auto& [name, g] : pins) {
    const std::string use = use_of(name);
    bool is_out = false;
    for (const auto& o : e.outputs) is_out |= o == name;
    const char* dir = use != "SIGNAL" ? "INOUT" : is_out ? "OUTPUT" : "INPUT";
    os << "  PIN " << name << "\n    DIRECTION " << dir << " ;\n    USE " << use << " ;\n";
    if (name == "VDD" || name == "VSS") os << "    SHAPE ABUTMENT ;\n";
    if (!g.rects.empty()) {
      os << "    PORT\n      LAYER " << g.layer_name << " ;\n";
      for (const auto& r : g.rects) os << "        " << rect_line(r) << "\n";
      os << "    END\n";
    }
    os << "  END " << name << "\n";
  }
  // Everything on Metal1/Metal2 that is not a pin blocks the router.
  bool obs_open = false;
  for (const auto& [layer, lef_name] : {std::pair{tech::Metal1, "Metal1"}, std::pair{tech::Metal2, "Metal2"}}) {
    std::vector<Rect> obs;
    for (const auto& r : c.flat_rects(layer)) {
      bool is_pin = false;
      for (const auto& [name, g] : pins)
        for (const auto& pr : g.rects) is_pin |= g.layer_name == lef_name && pr.contains(r);
      if (!is_pin) obs.push_back(r);
    }
    if (obs.empty()) continue;
    if (!obs_open) os << "  OBS\n";
    obs_open = true;
    os << "    LAYER " << lef_name << " ;\n";
    for (const auto& r : obs) os << "      " << rect_line(r) << "\n";
  }
  if (obs_open) os << "  END\n";
  os << "END " << c.name() << "\n\n";
}

}  // namespace

void write_lef(std::ostream& os, const std::vector<cells::CellEntry>& cells) {
  write_library_head(os, "YABIS row cells for IHP SG13G2.");
  os << "SITE CoreSite\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE " << um(row::kSite) << " BY "
     << um(row::kHeight) << " ;\nEND CoreSite\n\n";
  for (const auto& e : cells) write_macro(os, e);
  os << "END LIBRARY\n";
}

}  // namespace yabis::views
