// yabis: writes every YABIS layout and view from source.
//   yabis --out DIR   ->  DIR/gds/*.gds (cells, DRC contexts, structures), DIR/lib/yabis.lef,
//                         DIR/lib/yabis_structures.lef, DIR/lib/yabis_sensors.lef,
//                         DIR/gds/<sensor>.marks.json (where the planted faults cut)
//   yabis --list      ->  the row cell names
#include <algorithm>
#include <exception>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <string>

#include "blocks/drc_contexts.h"
#include "blocks/monitored.h"
#include "blocks/shift_register.h"
#include "blocks/structures.h"
#include "cells/catalog.h"
#include "cells/sensor_layout.h"
#include "geom/gds_writer.h"
#include "geom/library.h"
#include "views/block_lef.h"
#include "views/lef_writer.h"
#include "views/sensor_lef.h"

namespace fs = std::filesystem;
using namespace yabis;

int main(int argc, char** argv) {
  fs::path out = "build";
  bool list_only = false;
  for (int i = 1; i < argc; ++i) {
    std::string a = argv[i];
    if (a == "--out" && i + 1 < argc) out = argv[++i];
    else if (a == "--list") list_only = true;
    else { std::cerr << "usage: yabis [--out DIR] [--list]\n"; return 2; }
  }
  if (list_only) {
    // Row cell names, sorted, space-separated: compared with cells.mk by the suite.
    geom::Library lib("yabis");
    std::vector<std::string> names;
    for (const auto& e : cells::build_row_cells(lib)) names.push_back(e.cell->name());
    std::sort(names.begin(), names.end());
    for (size_t i = 0; i < names.size(); ++i) std::cout << (i ? " " : "") << names[i];
    std::cout << "\n";
    return 0;
  }
  fs::create_directories(out / "gds");
  fs::create_directories(out / "lib");

  geom::Library lib("yabis");
  const auto row_cells = cells::build_row_cells(lib);
  const geom::Cell* tap = lib.find("yb_tap");

  geom::write_gds(lib, (out / "gds" / "yabis.gds").string());
  std::vector<const geom::Cell*> all;
  for (const auto& e : row_cells) {
    geom::write_gds(lib, *e.cell, (out / "gds" / (e.cell->name() + ".gds")).string());
    const geom::Cell& ctx = blocks::between_taps(lib, *e.cell, *tap);
    geom::write_gds(lib, ctx, (out / "gds" / (ctx.name() + ".gds")).string());
    all.push_back(e.cell);
  }
  const geom::Cell& arr = blocks::abutment_array(lib, all, *tap);
  geom::write_gds(lib, arr, (out / "gds" / "abutment_array.gds").string());

  {
    std::ofstream lef(out / "lib" / "yabis.lef");
    views::write_lef(lef, row_cells);
  }
  std::cout << "yabis: " << row_cells.size() << " row cells written to " << out.string() << "\n";

  // The test chip's structures (issue 5), each in its own GDS, and their LEF. Written after
  // the cells, so a structure that cannot wire a changed cell fails alone and says why.
  try {
    std::vector<const geom::Cell*> structures{
        &blocks::inverter_chains(lib, blocks::Wells::Isolated),
        &blocks::inverter_chains(lib, blocks::Wells::TiedToRails), &blocks::ring_oscillator(lib),
        &blocks::shift_register(lib)};
    for (const auto* s : structures)
      geom::write_gds(lib, *s, (out / "gds" / (s->name() + ".gds")).string());
    std::ofstream block_lef(out / "lib" / "yabis_structures.lef");
    views::write_block_lef(block_lef, structures);
    std::cout << "yabis: " << structures.size() << " structures written\n";
  } catch (const std::exception& e) {
    std::cerr << "yabis: structures failed: " << e.what() << "\n";
    return 3;
  }

  // The bulk current sensors (issue 4), each in its own GDS, their LEF, and the landmarks
  // the planted-fault scripts cut on copies.
  try {
    std::vector<const geom::Cell*> sensors;
    for (const auto& spec : {cells::sensor_n_spec(), cells::sensor_p_spec()}) {
      cells::Landmarks marks;
      const geom::Cell& c = cells::draw_sensor(lib, spec, &marks);
      geom::write_gds(lib, c, (out / "gds" / (c.name() + ".gds")).string());
      std::ofstream js(out / "gds" / (c.name() + ".marks.json"));
      js << "{\n";
      size_t i = 0;
      for (const auto& [name, rects] : marks) {
        js << "  \"" << name << "\": [";
        for (size_t k = 0; k < rects.size(); ++k)
          js << (k ? ", " : "") << "[" << rects[k].x0 << ", " << rects[k].y0 << ", "
             << rects[k].x1 << ", " << rects[k].y1 << "]";
        js << "]" << (++i < marks.size() ? "," : "") << "\n";
      }
      js << "}\n";
      sensors.push_back(&c);
    }
    std::ofstream lef(out / "lib" / "yabis_sensors.lef");
    views::write_sensor_lef(lef, sensors);
    std::cout << "yabis: " << sensors.size() << " sensors written\n";
  } catch (const std::exception& e) {
    std::cerr << "yabis: sensors failed: " << e.what() << "\n";
    return 4;
  }

  // The monitored block (issue 5) wires the sensors to yb_chains_iso, so it comes after both;
  // its macro joins the structures' LEF.
  try {
    const geom::Cell& m = blocks::monitored_block(lib);
    geom::write_gds(lib, m, (out / "gds" / (m.name() + ".gds")).string());
    views::append_block_lef((out / "lib" / "yabis_structures.lef").string(), m);
    std::cout << "yabis: " << m.name() << " written\n";
  } catch (const std::exception& e) {
    std::cerr << "yabis: monitored block failed: " << e.what() << "\n";
    return 5;
  }
  return 0;
}
