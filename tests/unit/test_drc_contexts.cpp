// DRC contexts (issue 43): the abutment arrays put every edge of every row cell against
// every edge of every other (and of its own mirror image), because the LEF's SYMMETRY X Y
// lets a placer abut any two edges; each row is one unbroken run of abutted prBoundaries.
#include <algorithm>
#include <map>
#include <set>
#include <string>
#include <utility>
#include <vector>

#include "../geom/check.h"
#include "blocks/drc_contexts.h"
#include "cells/catalog.h"
#include "tech/row.h"
#include "views/lef_text.h"

using namespace yabis;
using geom::Orient;
using geom::Rect;

namespace {

enum class Edge { Left, Right };
using Side = std::pair<std::string, Edge>;  // a cell's own edge, as drawn
using Meeting = std::pair<Side, Side>;      // sorted: the same meeting seen from either cell

Meeting meet(const Side& p, const Side& q) { return p < q ? Meeting{p, q} : Meeting{q, p}; }

bool turned_left_right(Orient o) { return o == Orient::MY || o == Orient::R180; }

Meeting meeting(const geom::Instance& west, const geom::Instance& east) {
  Side w{west.cell->name(), turned_left_right(west.xf.orient) ? Edge::Left : Edge::Right};
  Side e{east.cell->name(), turned_left_right(east.xf.orient) ? Edge::Right : Edge::Left};
  return meet(w, e);
}

// Every pair of neighbours in the array's rows; `gaps` counts neighbours that do not abut.
std::set<Meeting> meetings(const geom::Cell& arr, int& gaps) {
  std::map<geom::Coord, std::vector<std::pair<Rect, const geom::Instance*>>> rows;
  for (const auto& inst : arr.instances()) {
    const Rect r = inst.xf.apply(views::boundary_of(*inst.cell));
    rows[r.y0].push_back({r, &inst});
  }
  std::set<Meeting> found;
  for (auto& [y, row] : rows) {
    std::sort(row.begin(), row.end(),
              [](const auto& p, const auto& q) { return p.first.x0 < q.first.x0; });
    for (size_t i = 1; i < row.size(); ++i) {
      if (row[i - 1].first.x1 != row[i].first.x0) ++gaps;
      found.insert(meeting(*row[i - 1].second, *row[i].second));
    }
  }
  return found;
}

// How many of the meetings of every side of every cell with every side (its own included)
// `found` lacks.
size_t unmet(const std::set<Meeting>& found, const std::vector<const geom::Cell*>& cells) {
  std::vector<Side> sides;
  for (const auto* c : cells)
    for (Edge e : {Edge::Left, Edge::Right}) sides.push_back({c->name(), e});
  size_t n = 0;
  for (size_t i = 0; i < sides.size(); ++i)
    for (size_t j = i; j < sides.size(); ++j)
      n += !found.count(meet(sides[i], sides[j]));
  return n;
}

}  // namespace

int main() {
  geom::Library lib("t");
  const auto entries = cells::build_row_cells(lib);
  std::vector<const geom::Cell*> all;
  for (const auto& e : entries) all.push_back(e.cell);
  const geom::Cell* tap = lib.find("yb_tap");
  CHECK(tap != nullptr);

  const auto& same = blocks::abutment_array(lib, "same", all, *tap, blocks::kSameOrientation);
  const auto& opposed =
      blocks::abutment_array(lib, "opposed", all, *tap, blocks::kOppositeOrientation);
  int gaps = 0;
  const auto in_same = meetings(same, gaps);
  const auto in_opposed = meetings(opposed, gaps);
  CHECK_EQ(gaps, 0);

  // Right against left for every ordered pair in the array as drawn; right against right and
  // left against left (a cell beside its own mirror image too) in the opposed array.
  int missing_same = 0, missing_opposed = 0;
  for (const auto* a : all)
    for (const auto* b : all) {
      const Side ar{a->name(), Edge::Right}, al{a->name(), Edge::Left};
      const Side br{b->name(), Edge::Right}, bl{b->name(), Edge::Left};
      missing_same += !in_same.count(meet(ar, bl));
      missing_opposed += !in_opposed.count(meet(ar, br)) + !in_opposed.count(meet(al, bl));
    }
  CHECK_EQ(missing_same, 0);
  CHECK_EQ(missing_opposed, 0);

  // Two edges of n cells make 2n sides; every unordered pair of them, a side with itself too.
  std::set<Meeting> both(in_same);
  both.insert(in_opposed.begin(), in_opposed.end());
  CHECK_EQ(unmet(both, all), 0u);
  // Planted: the array as drawn alone, as the landed tree had it, must be caught.
  CHECK(unmet(in_same, all) > 0);

  // A flipped row is the row below it mirrored in x (MX / R180), sharing its rail.
  for (const auto* arr : {&same, &opposed})
    for (const auto& inst : arr->instances()) {
      const Rect r = inst.xf.apply(views::boundary_of(*inst.cell));
      const bool flipped = inst.xf.orient == Orient::MX || inst.xf.orient == Orient::R180;
      CHECK_EQ(flipped, (r.y0 / row::kHeight) % 2 == 1);
    }
  return yabis_test::report("test_drc_contexts");
}
