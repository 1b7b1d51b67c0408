// Row cells: frame, pins and sizes; the LEF writer's pins follow the layout's pin shapes.
#include <algorithm>
#include <sstream>
#include <string>

#include "../geom/check.h"
#include "cells/catalog.h"
#include "cells/pin_nets.h"
#include "cells/row_cell.h"
#include "tech/layers.h"
#include "tech/row.h"
#include "views/lef_writer.h"

using namespace yabis;

static bool has_label(const geom::Cell& c, geom::Layer l, const std::string& t) {
  for (const auto& lb : c.flat_labels(l))
    if (lb.text == t) return true;
  return false;
}

// The LEF the writer gives for one cell of the library alone.
static std::string lef_of(const std::vector<cells::CellEntry>& cells, const geom::Cell* cell) {
  std::vector<cells::CellEntry> one;
  for (const auto& e : cells)
    if (e.cell == cell) one.push_back(e);
  std::ostringstream t;
  views::write_lef(t, one);
  return t.str();
}

int main() {
  geom::Library lib("t");
  const auto cells = cells::build_row_cells(lib);
  CHECK(cells.size() >= 3);
  for (const auto& e : cells) {
    const auto& c = *e.cell;
    // On the site grid, one row high.
    CHECK_EQ(cells::cell_width(c) % row::kSite, 0);
    CHECK(has_label(c, tech::Metal1_text, "VDD"));
    CHECK(has_label(c, tech::Metal1_text, "VSS"));
    CHECK(has_label(c, tech::NWell_text, "VNW"));
    for (const auto& r : c.flat_rects(tech::Metal1)) {
      CHECK(geom::on_grid(r.x0) && geom::on_grid(r.y0) && geom::on_grid(r.x1) && geom::on_grid(r.y1));
    }
  }
  const geom::Cell* inv = lib.find("yb_inv_1");
  CHECK(inv && cells::cell_width(*inv) == 3 * row::kSite);
  CHECK(inv && has_label(*inv, tech::Metal1_text, "A") && has_label(*inv, tech::Metal1_text, "Y"));
  const geom::Cell* tap = lib.find("yb_tap");
  CHECK(tap && has_label(*tap, tech::Metal2_text, "VNW") && has_label(*tap, tech::Metal2_text, "VPW"));

  std::ostringstream lef;
  views::write_lef(lef, cells);
  const std::string s = lef.str();
  CHECK(s.find("MACRO yb_inv_1") != std::string::npos);
  CHECK(s.find("CLASS CORE WELLTAP") != std::string::npos);
  CHECK(s.find("CLASS CORE SPACER") != std::string::npos);
  CHECK(s.find("PIN Y\n    DIRECTION OUTPUT") != std::string::npos);
  CHECK(s.find("PIN A\n    DIRECTION INPUT") != std::string::npos);
  CHECK(s.find("SIZE 1.440 BY 3.780") != std::string::npos);
  // A pin's net: overlap and shared edges connect, a shared corner does not.
  {
    using geom::Rect;
    const std::vector<Rect> rs = {Rect(0, 0, 100, 100), Rect(100, 20, 200, 80),
                                  Rect(200, 80, 300, 200), Rect(150, 50, 160, 300)};
    const auto net = cells::connected_rects(rs, geom::Point{10, 10});
    CHECK_EQ(net.size(), size_t{3});  // the corner-only rect at (200, 80) stays out
    CHECK(cells::connected_rects(rs, geom::Point{500, 500}).empty());
  }
  // Own-net metal is pin, not obstruction: yb_tiehi's HI pin holds its column and the
  // contact patches on it (as OBS they hid the pin from the router).
  {
    CHECK(lib.find("yb_tiehi") != nullptr);
    const std::string tl = lef_of(cells, lib.find("yb_tiehi"));
    const auto hi = tl.find("PIN HI"), end_hi = tl.find("END HI");
    CHECK(hi != std::string::npos && end_hi != std::string::npos);
    // the HI column plus its contact patches: more than one RECT
    size_t rects = 0;
    for (size_t p = tl.find("RECT", hi); p != std::string::npos && p < end_hi; p = tl.find("RECT", p + 1))
      ++rects;
    CHECK(rects > 1);
  }
  // yb_nand3_1 and yb_nor3_1: pin B, between A and C, reaches the next channel track, so the
  // router's Via1s on the three bars find different heights at every place (issue 41).
  for (const char* name : {"yb_nand3_1", "yb_nor3_1"}) {
    CHECK(lib.find(name) != nullptr);
    const std::string tl = lef_of(cells, lib.find(name));
    auto top_of = [&](const std::string& pin) {
      const auto at = tl.find("PIN " + pin + "\n"), end = tl.find("END " + pin + "\n");
      double top = -1;
      for (size_t p = tl.find("RECT", at); p != std::string::npos && p < end;
           p = tl.find("RECT", p + 1)) {
        std::istringstream r(tl.substr(p + 4));
        double x0, y0, x1, y1;
        r >> x0 >> y0 >> x1 >> y1;
        top = std::max(top, y1);
      }
      return top;
    };
    const double a = top_of("A"), b = top_of("B"), c = top_of("C");
    CHECK(a > 0 && a == c);
    // B ends at the next track plus half a bar width (2.00 um), A and C at 1.88 um
    CHECK(b > a + 0.1);
  }
  return yabis_test::report("test_row_cells");
}
