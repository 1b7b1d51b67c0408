// Bulk sensors (issue 4): both draw, carry the schematic's pins at the cell edges, and put
// the monitored bulk where the kit's LVS sees it (nBuLay only on the NMOS side); a device
// in the wrong well is refused.
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>

#include "../geom/check.h"
#include "cells/sensor_layout.h"
#include "tech/layers.h"
#include "views/sensor_lef.h"

using namespace yabis;
using geom::Rect;

static std::set<std::string> pins(const geom::Cell& c) {
  std::set<std::string> s;
  for (const auto& l : c.labels())
    if (l.layer == tech::Metal1_text || l.layer == tech::Metal2_text) s.insert(l.text);
  return s;
}

int main() {
  geom::Library lib("t");
  cells::Landmarks mn, mp;
  const auto& n = cells::draw_sensor(lib, cells::sensor_n_spec(), &mn);
  const auto& p = cells::draw_sensor(lib, cells::sensor_p_spec(), &mp);
  CHECK(pins(n) == (std::set<std::string>{"VDD", "VSS", "SLEEP", "RESET", "FLAG", "FLAG_N",
                                          "VPW_MON", "VBN"}));
  CHECK(pins(p) == (std::set<std::string>{"VDD", "VSS", "SLEEP", "RESET", "FLAG", "FLAG_N",
                                          "VNW_MON", "VBP"}));
  CHECK(!n.flat_rects(tech::nBuLay).empty());
  CHECK(p.flat_rects(tech::nBuLay).empty());
  // every Metal2 pin touches the left or right edge of the boundary
  for (const auto* c : {&n, &p}) {
    const Rect b = c->bbox();
    for (const auto& r : c->flat_rects(tech::Metal2_pin)) CHECK(r.x0 == b.x0 || r.x1 == b.x1);
  }
  // the landmarks the planted faults cut exist on both sides
  for (const auto* m : {&mn, &mp})
    for (const char* k : {"M9.s.cont", "N1.via.M7.d", "N1.via.M8.d", "tie.cont"})
      CHECK(m->count(k) == 1 && !m->at(k).empty());
  // LEF: FLAG is an output, the rails are Metal1 power pins, the wires obstruct Metal2
  std::ostringstream lef;
  views::write_sensor_lef(lef, {&n, &p});
  const std::string t = lef.str();
  auto pin_block = [&](const std::string& macro, const std::string& pin) {
    const size_t m = t.find("MACRO " + macro + "\n");
    const size_t a = t.find("  PIN " + pin + "\n", m);
    return a == std::string::npos ? std::string() : t.substr(a, t.find("  END " + pin, a) - a);
  };
  CHECK(pin_block("yb_bbics_n", "FLAG").find("DIRECTION OUTPUT") != std::string::npos);
  CHECK(pin_block("yb_bbics_p", "VDD").find("USE POWER") != std::string::npos);
  CHECK(pin_block("yb_bbics_p", "VDD").find("LAYER Metal1") != std::string::npos);
  CHECK(pin_block("yb_bbics_n", "VPW_MON").find("LAYER Metal2") != std::string::npos);
  CHECK(t.find("  OBS\n    LAYER Metal1") != std::string::npos);
  auto bad = cells::sensor_n_spec();
  bad.name = "bad";
  bad.devices[0].type = devices::MosType::P;   // M1 (bulk VPW_MON) drawn as PMOS
  CHECK_THROWS(cells::draw_sensor(lib, bad), std::invalid_argument);
  return yabis_test::report("test_sensors");
}
