// The monitored block (issue 5): its pins (no pin on the wells), its three cells, its boundary
// at the origin inside one pad-pitch slot, and its refusal to draw without the sensors.
#include <cstdio>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>

#include "../geom/check.h"
#include "blocks/monitored.h"
#include "blocks/structures.h"
#include "cells/catalog.h"
#include "cells/sensor_layout.h"
#include "tech/layers.h"
#include "views/block_lef.h"

using namespace yabis;
using geom::Rect;

int main() {
  {
    geom::Library lib("no_sensors");
    cells::build_row_cells(lib);
    blocks::inverter_chains(lib, blocks::Wells::Isolated);
    CHECK_THROWS(blocks::monitored_block(lib), std::runtime_error);
  }
  geom::Library lib("t");
  cells::build_row_cells(lib);
  blocks::inverter_chains(lib, blocks::Wells::Isolated);
  cells::draw_sensor(lib, cells::sensor_n_spec());
  cells::draw_sensor(lib, cells::sensor_p_spec());
  const auto& m = blocks::monitored_block(lib);

  std::set<std::string> pins, want{"VDD", "VSS", "SLEEP", "RESET", "VBN", "VBP",
                                   "FLAG_N_SIDE", "FLAG_P_SIDE"};
  for (int k = 0; k < blocks::kChains; ++k) {
    want.insert("IN" + std::to_string(k));
    want.insert("OUT" + std::to_string(k));
  }
  for (const auto& l : m.labels())
    if (l.layer == tech::Metal2_text) pins.insert(l.text);
  CHECK(pins == want);  // VPW and VNW stay inside: a pad would load the watched wells

  std::set<std::string> inst;
  for (const auto& i : m.instances()) inst.insert(i.cell->name());
  CHECK(inst == (std::set<std::string>{"yb_chains_iso", "yb_bbics_n", "yb_bbics_p"}));

  Rect b;
  for (const auto& s : m.shapes())
    if (s.layer == tech::prBoundary) b = s.poly.bbox();
  CHECK(b.x0 == 0 && b.y0 == 0);
  CHECK(b.contains(m.bbox()));
  CHECK(b.width() <= 80000 && b.height() <= 180000);  // one pad-pitch slot (slot_check.py)

  // Its LEF macro is appended to the structures' LEF, before END LIBRARY.
  const std::string path = "test_monitored_blocks.lef";
  {
    std::ofstream os(path);
    views::write_block_lef(os, {lib.find("yb_chains_iso")});
  }
  views::append_block_lef(path, m);
  std::stringstream text;
  text << std::ifstream(path).rdbuf();
  const std::string lef = text.str();
  CHECK(lef.find("MACRO yb_chains_iso") < lef.find("MACRO yb_monitored"));
  CHECK(lef.find("MACRO yb_monitored") != std::string::npos);
  CHECK(lef.size() > 12 && lef.compare(lef.size() - 12, 12, "END LIBRARY\n") == 0);
  CHECK(lef.find("END LIBRARY") == lef.size() - 12);
  {
    std::ofstream os(path);
    os << "VERSION 5.7 ;\n";
  }
  CHECK_THROWS(views::append_block_lef(path, m), std::runtime_error);
  std::remove(path.c_str());
  return yabis_test::report("test_monitored");
}
