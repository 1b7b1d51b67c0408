// yabis: writes every YABIS layout and view from source.
//   yabis --out DIR   ->  DIR/gds/*.gds (cells, DRC contexts, structures), DIR/lib/yabis.lef,
//                         DIR/lib/yabis_structures.lef, DIR/lib/yabis_sensors.lef,
//                         DIR/gds/<sensor>.marks.json (where the planted faults cut)
//   yabis --list      ->  the row cell names
#include <unistd.h>

#include <algorithm>
#include <exception>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <iterator>
#include <memory>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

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

namespace {

// Everything is written into a staging folder inside --out and moved into place at the end, so
// an error leaves nothing half-written. A file whose bytes did not change keeps its old copy
// and time stamp, which tell make that nothing downstream (DRC, PEX, characterisation) is due.
class Staging {
 public:
  explicit Staging(const fs::path& out) : out_(out) {
    fs::path p = fs::absolute(out_);
    while (!p.empty() && !fs::exists(p) && p != p.parent_path()) {
      new_top_ = p;
      p = p.parent_path();
    }
    try {
      fs::create_directories(out_);
      dir_ = out_ / (".yabis-stage-" + std::to_string(::getpid()));
      fs::remove_all(dir_);
      fs::create_directories(dir_ / "gds");
      fs::create_directories(dir_ / "lib");
    } catch (...) {
      abandon();
      throw;
    }
  }
  const fs::path& dir() const { return dir_; }

  // Both target folders first, then the files: a folder that cannot be made stops it all.
  void commit() {
    for (const char* sub : {"gds", "lib"})
      if (fs::create_directories(out_ / sub)) made_.push_back(out_ / sub);
    for (const char* sub : {"gds", "lib"})
      for (const auto& e : fs::directory_iterator(dir_ / sub)) {
        const fs::path dst = out_ / sub / e.path().filename();
        if (!same_bytes(e.path(), dst)) fs::rename(e.path(), dst);
      }
    fs::remove_all(dir_);
  }

  // After an error: the staging folder and every folder this run made go.
  void abandon() noexcept {
    std::error_code ec;
    if (!dir_.empty()) fs::remove_all(dir_, ec);
    for (auto it = made_.rbegin(); it != made_.rend(); ++it) fs::remove(*it, ec);
    if (!new_top_.empty()) fs::remove_all(new_top_, ec);
  }

 private:
  static bool same_bytes(const fs::path& a, const fs::path& b) {
    if (!fs::exists(b) || fs::file_size(a) != fs::file_size(b)) return false;
    std::ifstream fa(a, std::ios::binary), fb(b, std::ios::binary);
    return std::equal(std::istreambuf_iterator<char>(fa), std::istreambuf_iterator<char>(),
                      std::istreambuf_iterator<char>(fb));
  }
  fs::path out_, dir_, new_top_;
  std::vector<fs::path> made_;
};

// One stage of the output; a failure says which, in one line, with its own exit code.
struct StageError : std::runtime_error {
  StageError(int code, const std::string& what) : std::runtime_error(what), code(code) {}
  int code;
};

template <class F>
void stage(int code, const char* name, F&& f) {
  try {
    f();
  } catch (const std::exception& e) {
    throw StageError(code, std::string(name) + " failed: " + e.what());
  }
}

void write_all(const fs::path& out, const fs::path& shown, std::ostream& report) {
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
  for (const auto& [name, pairs] :
       {std::pair{"abutment_array", blocks::kSameOrientation},
        std::pair{"abutment_array_opposed", blocks::kOppositeOrientation}}) {
    const geom::Cell& arr = blocks::abutment_array(lib, name, all, *tap, pairs);
    geom::write_gds(lib, arr, (out / "gds" / (arr.name() + ".gds")).string());
  }
  {
    std::ofstream lef(out / "lib" / "yabis.lef");
    views::write_lef(lef, row_cells);
    if (!lef.flush()) throw std::runtime_error("cannot write " + (out / "lib" / "yabis.lef").string());
  }
  report << "yabis: " << row_cells.size() << " row cells written to " << shown.string() << "\n";

  // The test chip's structures (issue 5), each in its own GDS, and their LEF. Drawn after
  // the cells, so a structure that cannot wire a changed cell fails alone and says why.
  stage(3, "structures", [&] {
    std::vector<const geom::Cell*> structures{
        &blocks::inverter_chains(lib, blocks::Wells::Isolated),
        &blocks::inverter_chains(lib, blocks::Wells::TiedToRails), &blocks::ring_oscillator(lib),
        &blocks::shift_register(lib)};
    for (const auto* s : structures)
      geom::write_gds(lib, *s, (out / "gds" / (s->name() + ".gds")).string());
    std::ofstream block_lef(out / "lib" / "yabis_structures.lef");
    views::write_block_lef(block_lef, structures);
    report << "yabis: " << structures.size() << " structures written\n";
  });

  // The bulk current sensors (issue 4), each in its own GDS, their LEF, and the landmarks
  // the planted-fault scripts cut on copies.
  stage(4, "sensors", [&] {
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
    report << "yabis: " << sensors.size() << " sensors written\n";
  });

  // The monitored block (issue 5) wires the sensors to yb_chains_iso, so it comes after both;
  // its macro joins the structures' LEF.
  stage(5, "monitored block", [&] {
    const geom::Cell& m = blocks::monitored_block(lib);
    geom::write_gds(lib, m, (out / "gds" / (m.name() + ".gds")).string());
    views::append_block_lef((out / "lib" / "yabis_structures.lef").string(), m);
    report << "yabis: " << m.name() << " written\n";
  });
}

int fail(int code, const std::string& what) {
  std::cerr << "yabis: error: " << what << "\n";
  return code;
}

}  // namespace

int main(int argc, char** argv) {
  fs::path out = "build";
  bool list_only = false;
  for (int i = 1; i < argc; ++i) {
    std::string a = argv[i];
    if (a == "--out" && i + 1 < argc) out = argv[++i];
    else if (a == "--list") list_only = true;
    else return fail(2, (a == "--out" ? "--out needs a folder" : "unknown option " + a) +
                             std::string(" (usage: yabis [--out DIR] [--list])"));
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
  std::unique_ptr<Staging> staging;
  try {
    staging = std::make_unique<Staging>(out);
    std::ostringstream report;
    write_all(staging->dir(), out, report);
    staging->commit();
    std::cout << report.str();
    return 0;
  } catch (const StageError& e) {
    if (staging) staging->abandon();
    return fail(e.code, e.what());
  } catch (const std::exception& e) {
    // an output folder that cannot be made or written: bad set-up, the suite's input error (2)
    if (staging) staging->abandon();
    return fail(2, e.what());
  }
}
