#include "cells/sensor_layout.h"

#include <algorithm>
#include <cstdlib>
#include <set>
#include <stdexcept>

#include "cells/row_cell.h"
#include "devices/contacts.h"
#include "tech/layers.h"
#include "tech/rules.h"

namespace yabis::cells {
namespace {
using devices::MosType;
using geom::Cell;
using geom::Coord;
using geom::Point;
using geom::Rect;

// Column pitch: Via1s of neighbouring columns on one track keep V1.b (V1.a + V1.b), and a
// via's Metal1 landing keeps M1.b from the next column's strip.
constexpr Coord kCol = rule::V1_a + rule::V1_b + 20;
static_assert(kCol - rule::V1_a / 2 - rule::V1_c - rule::M1_a / 2 >= rule::M1_b, "M1.b");
// Diffusion contact pad: Cnt.a with Cnt.c around (narrow devices widen to it: a dogbone).
constexpr Coord kPad = rule::Cnt_a + 2 * rule::Cnt_c;
// Contact centre to gate edge: the pad's half plus Gat.d (the gate's end cap passes the pad
// of a narrow device), which also keeps Cnt.f.
constexpr Coord kGateClear = kPad / 2 + rule::Gat_d + 10;
static_assert(kGateClear >= rule::Cnt_a / 2 + rule::Cnt_f, "Cnt.f");
// Drain column to the next device's source column: both pads and Act.b between.
constexpr Coord kDevGap = kPad + rule::Act_b + 10;
// Poly contact centre beyond the Activ edge: Cnt.e to Activ, its pad Gat.d from Activ.
constexpr Coord kPolyOff = 300;
static_assert(kPolyOff - rule::Cnt_a / 2 >= rule::Cnt_e, "Cnt.e");
static_assert(kPolyOff - rule::Cnt_a / 2 - rule::Cnt_d >= rule::Gat_d, "Gat.d");
// Twice M2.b between tracks: the coupling between long neighbouring tracks (a weakly held
// latch node beside a sleep or reset line) halves; the channel grows by a few um.
constexpr Coord kTrackPitch = rule::M2_a + 2 * rule::M2_b;
constexpr Coord kLand = rule::V1_a / 2 + rule::M2_c1;   // track end beyond a via centre
constexpr Coord kM2MinLen = 800;                        // M2.d: 0.2 x 0.8 > 0.144 um2
static_assert(rule::M2_a * kM2MinLen >= rule::M2_d_um2 * 1e6, "M2.d");

// Vertical frame (nm). Bottom: VSS rail over a ptap strip; top: VDD rail over an ntap strip.
constexpr Coord kRail = 560;
constexpr Coord kTapY0 = 240, kTapY1 = kTapY0 + kPad;      // ptap Activ
constexpr Coord kNmosBottom = 1100;   // pSD.j: ptap implant (kTapY1 + pSD.c1) to NFET gate
static_assert(kNmosBottom - rule::Gat_c - (kTapY1 + rule::pSD_c1) >= rule::pSD_j, "pSD.j");
constexpr Coord kRingY0 = 1000;       // isolated p-well: NWell ring's bottom edge
static_assert(kRingY0 - kTapY1 >= rule::NW_f, "NW.f");
constexpr Coord kRing = 900;          // ring width
constexpr Coord kHoleGap = 400;       // NWell to iso-PWell Activ
static_assert(kHoleGap >= rule::nmosi_c && kRing >= rule::nmosi_d, "nmosi.c, nmosi.d");
static_assert(kRing + kHoleGap >= rule::nmosi_b, "nmosi.b");
constexpr Coord kRegionGap = 1000;    // ring / well island to the next device's Activ
constexpr Coord kNwBelowP = 700;      // NWell bottom below the PMOS Activ (pads, NW.c)
constexpr Coord kWellSplit = 1800;    // NW.b1: the monitored NWell to the VDD NWell
constexpr Coord kMargin = 600;        // Activ to the cell's left/right edge
constexpr Coord kFirstTap = 1500;     // the monitored well's tie column centre
constexpr Coord kTieGap = 600;        // tie Activ to the first device's Activ: the tie's P+
                                      // implant keeps pSD.j from the NFET gates beside it
static_assert(kTieGap - rule::pSD_c1 >= rule::pSD_j, "pSD.j");

struct Column {
  Coord x;
  bool top;          // in the PMOS row (its wire runs down), else up
  std::string net;
  Coord y_dev;       // where the wire leaves the device
  std::string tag;   // landmark name of its via
};

// 1: the PMOS row (top), 0: the NMOS row.
int row_of(const SensorDevice& d) { return d.type == MosType::P || d.upper ? 1 : 0; }

bool to_rail(const SensorDevice& d, const std::string& net, const std::string& mon) {
  if (d.type == MosType::P) return net == "VDD";
  // the isolated well's devices and those of the upper row reach VSS by the channel
  return net == "VSS" && d.b != mon && !d.upper;
}

// An NMOS in the PMOS row: the NWell and the P+ implant open this far around its Activ
// (NW.d, pSD.j / pSD.d), and its neighbours keep the rest of kWellGap (NW.c, pSD.i).
constexpr Coord kUpperOpen = 500;
constexpr Coord kWellGap = 1300;   // added to the Activ space on a change of well in a row
static_assert(kUpperOpen >= rule::NW_d && kUpperOpen >= rule::pSD_j, "NW.d, pSD.j");
static_assert(kWellGap + rule::Act_b - kUpperOpen >= rule::NW_c + 200, "NW.c");

Coord activ_height(Coord w) { return std::max(w, kPad); }

struct Placed {
  const SensorDevice* dev;
  Coord xs, gc, xd;   // source column, gate centre, drain column
};

void contact_row(Cell& c, Coord x0, Coord x1, Coord y0) {
  const Coord pitch = rule::Cnt_a + rule::Cnt_b;
  for (Coord x = x0 + rule::Cnt_c; x + rule::Cnt_a + rule::Cnt_c <= x1; x += pitch)
    c.add_rect(tech::Cont, Rect(x, y0 + rule::Cnt_c, x + rule::Cnt_a, y0 + rule::Cnt_c + rule::Cnt_a));
}

}  // namespace

Cell& draw_sensor(geom::Library& lib, const SensorSpec& spec, Landmarks* marks) {
  Landmarks local;
  Landmarks& lm = marks ? *marks : local;
  const bool nside = spec.mon == "VPW_MON";
  std::vector<const SensorDevice*> region, rest;
  for (const auto& d : spec.devices) (d.b == spec.mon ? region : rest).push_back(&d);
  for (const auto* d : region)
    if ((d->type == MosType::N) != nside) throw std::invalid_argument("device in wrong well");

  // Which rail nets the channel needs (a rail strap column each).
  std::set<std::string> straps;
  for (const auto& d : spec.devices)
    for (const auto* n : {&d.d, &d.g, &d.s})
      if ((*n == "VDD" || *n == "VSS") && (n == &d.g || !to_rail(d, *n, spec.mon)))
        straps.insert(*n);

  // --- x placement: the monitored well's tie and its devices, then the straps and the
  // rest. Each row has its own cursor, so a long device of one row lies beside short ones
  // of the other; only the columns that enter the channel must keep kCol from the other
  // row's (a wire to a rail stays in its own row).
  std::vector<Placed> placed;
  const Coord tap_x = kFirstTap;
  Coord cur[2];   // [0] NMOS row, [1] PMOS row: next free source column
  cur[0] = cur[1] = tap_x + kPad / 2 + kTieGap + kPad / 2;
  std::vector<Coord> chan[2];
  auto fits = [&](int row, Coord cx) {
    for (Coord o : chan[1 - row])
      if (std::abs(o - cx) < kCol) return false;
    return true;
  };
  bool last_upper[2] = {false, false};
  auto place = [&](const SensorDevice* d) {
    if (d->upper && d->type != MosType::N) throw std::invalid_argument(d->name + ": upper is for NMOS");
    const int row = row_of(*d);
    if (row == 1 && d->upper != last_upper[1] && cur[1] > 0) cur[1] += kWellGap;
    last_upper[row] = d->upper;
    const Coord half = std::max(kCol, kGateClear + d->l / 2);
    Coord x = cur[row];
    if (!d->after.empty()) {
      auto it = std::find_if(placed.begin(), placed.end(),
                             [&](const Placed& p) { return p.dev->name == d->after; });
      if (it == placed.end()) throw std::invalid_argument(d->name + ": 'after' not placed yet");
      x = std::max(x, it->xs);
    }
    for (;; x += geom::kGrid) {
      const Placed p{d, x, x + half, x + 2 * half};
      if ((to_rail(*d, d->s, spec.mon) || fits(row, p.xs)) && fits(row, p.gc) &&
          (to_rail(*d, d->d, spec.mon) || fits(row, p.xd)))
        break;
    }
    const Placed p{d, x, x + half, x + 2 * half};
    if (!to_rail(*d, d->s, spec.mon)) chan[row].push_back(p.xs);
    chan[row].push_back(p.gc);
    if (!to_rail(*d, d->d, spec.mon)) chan[row].push_back(p.xd);
    placed.push_back(p);
    cur[row] = p.xd + kDevGap;
  };
  for (const auto* d : region) place(d);
  const Coord region_x1 = placed.empty() ? tap_x + kPad / 2 : placed.back().xd + kPad / 2;
  // N side: ring outer edge; P side: the monitored NWell's edge, then NW.b1.
  const Coord region_edge = region_x1 + kHoleGap + (nside ? kRing : 0);
  const Coord main_nw_x0 = nside ? 0 : region_edge + kWellSplit;
  cur[0] = cur[1] = (nside ? region_edge + kRegionGap : main_nw_x0 + kRegionGap) + kPad / 2;
  // The monitored well's devices are all in one row; the other row starts at the cell's
  // edge, beside them (its channel columns keep clear of the region's, still in chan[]).
  // On the NMOS side that row lies in the VDD NWell above the ring.
  cur[nside ? 1 : 0] = kMargin + kPad / 2;
  std::map<std::string, Coord> strap_x;
  for (const auto& n : straps) {
    const int row = n == "VDD" ? 1 : 0;
    while (!fits(row, cur[row])) cur[row] += geom::kGrid;
    strap_x[n] = cur[row];
    chan[row].push_back(cur[row]);
    cur[row] += kDevGap;
  }
  for (const auto* d : rest) place(d);
  const Coord W = std::max(cur[0], cur[1]) - kDevGap + kPad / 2 + kMargin;

  // --- y frame.
  Coord yNt = 0, hp = kPad;
  for (const auto& p : placed) {
    const Coord h = activ_height(p.dev->w);
    if (row_of(*p.dev) == 0) {
      const Coord bottom = p.dev->b == spec.mon ? kRingY0 + kRing + kHoleGap : kNmosBottom;
      yNt = std::max(yNt, bottom + h);
    } else {
      hp = std::max(hp, h);
    }
  }
  Coord tap_h = kPad;   // the monitored well's tie column spans its devices' height
  for (const auto* d : region) tap_h = std::max(tap_h, activ_height(d->w));

  // --- columns and channel tracks.
  std::vector<Column> cols;
  auto term = [&](const Placed& p, const std::string& net, Coord cx, const char* t) {
    if (to_rail(*p.dev, net, spec.mon) && std::string(t) != "g") return;
    cols.push_back({cx, row_of(*p.dev) == 1, net, 0, p.dev->name + "." + t});
  };
  for (const auto& p : placed) {
    term(p, p.dev->s, p.xs, "s");
    term(p, p.dev->g, p.gc, "g");
    term(p, p.dev->d, p.xd, "d");
  }
  cols.push_back({tap_x, !nside, spec.mon, 0, "tie"});
  for (const auto& [n, sx] : strap_x) cols.push_back({sx, n == "VDD", n, 0, "strap"});

  struct Span { Coord x0 = 0, x1 = 0; };
  std::map<std::string, Span> spans;
  for (const auto& c : cols) {
    auto [it, fresh] = spans.try_emplace(c.net, Span{c.x - kLand, c.x + kLand});
    if (!fresh) {
      it->second.x0 = std::min(it->second.x0, c.x - kLand);
      it->second.x1 = std::max(it->second.x1, c.x + kLand);
    }
  }
  for (const auto& n : spec.left_pins) spans.at(n).x0 = 0;
  for (const auto& n : spec.right_pins) spans.at(n).x1 = W;
  for (auto& [n, s] : spans)
    if (s.x1 - s.x0 < kM2MinLen) s.x1 = s.x0 + kM2MinLen;
  // Left-edge track assignment: each track holds segments M2.b apart.
  std::vector<std::pair<std::string, Span>> order(spans.begin(), spans.end());
  std::sort(order.begin(), order.end(), [](const auto& a, const auto& b) {
    return a.second.x0 != b.second.x0 ? a.second.x0 < b.second.x0 : a.first < b.first;
  });
  std::vector<Coord> track_end;
  std::map<std::string, int> track_of;
  for (const auto& [n, s] : order) {
    int t = 0;
    while (t < static_cast<int>(track_end.size()) && track_end[t] + rule::M2_b > s.x0) ++t;
    if (t == static_cast<int>(track_end.size())) track_end.push_back(0);
    track_end[t] = s.x1;
    track_of[n] = t;
  }
  const int tracks = static_cast<int>(track_end.size());
  const Coord yC0 = yNt + 900;
  const Coord yPb = yC0 + (tracks - 1) * kTrackPitch + 900;
  const Coord psd_y1 = yPb + hp + rule::pSD_i;
  const Coord ntap_y0 = psd_y1 + 250;
  const Coord top = ntap_y0 + kPad + rule::NW_e;
  const Coord nw_y0 = yPb - kNwBelowP;
  auto track_y = [&](const std::string& n) { return yC0 + track_of.at(n) * kTrackPitch; };

  Cell& cell = lib.new_cell(spec.name);
  cell.add_rect(tech::prBoundary, Rect(0, 0, W, top));

  // --- devices.
  std::map<std::string, Coord> y_dev;   // column tag -> where its wire starts
  Coord p_x0 = W, p_x1 = 0;
  std::vector<std::pair<Coord, Coord>> openings;   // x ranges of the PMOS row left to NMOS
  for (const auto& p : placed) {
    const auto& d = *p.dev;
    const bool nmos = row_of(d) == 0;   // drawn in the NMOS row (hangs below yNt)
    const Coord h = activ_height(d.w);
    // NMOS Activ hangs below yNt, PMOS Activ stands on yPb: the gate contacts face the channel.
    const Coord ay0 = nmos ? yNt - d.w : yPb, ay1 = nmos ? yNt : yPb + d.w;
    const Coord py0 = nmos ? yNt - h : yPb, py1 = nmos ? yNt : yPb + h;   // contact pads
    cell.add_rect(tech::Activ, Rect(p.xs, ay0, p.xd, ay1));
    for (Coord cx : {p.xs, p.xd})
      cell.add_rect(tech::Activ, Rect(cx - kPad / 2, py0, cx + kPad / 2, py1));
    if (d.type == MosType::P) {
      p_x0 = std::min(p_x0, p.xs - kPad / 2);
      p_x1 = std::max(p_x1, p.xd + kPad / 2);
    } else if (d.upper) {
      openings.push_back({p.xs - kPad / 2 - kUpperOpen, p.xd + kPad / 2 + kUpperOpen});
    }
    for (auto [cx, t, net] : {std::tuple{p.xs, "s", d.s}, std::tuple{p.xd, "d", d.d}}) {
      const Rect strip = devices::draw_contact_column(cell, cx - rule::Cnt_a / 2, py0, py1);
      lm[d.name + "." + t + ".cont"].push_back(strip);
      const std::string tag = d.name + "." + t;
      if (to_rail(d, net, spec.mon)) {
        // straight to the rail of its own row (VSS below the NMOS, VDD above the PMOS)
        const Coord ry = nmos ? kRail / 2 : top - kRail / 2;
        cell.add_rect(tech::Metal1, Rect(strip.x0, std::min(ry, strip.y0), strip.x1,
                                         std::max(ry, strip.y1)));
      } else {
        y_dev[tag] = nmos ? strip.y1 : strip.y0;
      }
    }
    const Coord gy = nmos ? yNt + kPolyOff : yPb - kPolyOff;
    const Coord gl = d.l / 2;
    cell.add_rect(tech::GatPoly, nmos ? Rect(p.gc - gl, ay0 - rule::Gat_c, p.gc + gl, gy)
                                      : Rect(p.gc - gl, gy, p.gc + gl, ay1 + rule::Gat_c));
    devices::draw_poly_contact(cell, Point{p.gc, gy});
    const Coord m1_end = rule::Cnt_a / 2 + rule::M1_c1;
    cell.add_rect(tech::Metal1, Rect(p.gc - rule::M1_a / 2, gy - m1_end, p.gc + rule::M1_a / 2,
                                     gy + m1_end));
    y_dev[d.name + ".g"] = nmos ? gy - m1_end : gy + m1_end;
  }

  // --- the monitored well's tie column and region.
  {
    const Coord ty0 = nside ? yNt - tap_h : yPb, ty1 = nside ? yNt : yPb + tap_h;
    const Rect tie(tap_x - kPad / 2, ty0, tap_x + kPad / 2, ty1);
    cell.add_rect(tech::Activ, tie);
    const Rect strip = devices::draw_contact_column(cell, tap_x - rule::Cnt_a / 2, ty0, ty1);
    lm["tie.cont"].push_back(strip);
    y_dev["tie"] = nside ? strip.y1 : strip.y0;
    if (nside) {
      cell.add_rect(tech::pSD, tie.grown(rule::pSD_c1));
      Rect hole = tie;
      for (const auto& p : placed)
        if (p.dev->b == spec.mon)
          hole = hole.united(Rect(p.xs - kPad / 2, yNt - activ_height(p.dev->w), p.xd + kPad / 2, yNt));
      hole = hole.grown(kHoleGap);
      hole.y1 = std::max(hole.y1, yNt + kPolyOff + 300);   // the gate pads stay in the hole
      if (hole.y0 < kRingY0 + kRing) throw std::logic_error("iso hole below its ring");
      const Rect outer(hole.x0 - kRing, kRingY0, hole.x1 + kRing, hole.y1 + kRing);
      if (outer.x0 < 0 || outer.x1 != region_edge) throw std::logic_error("ring placement");
      cell.add_rect(tech::NWell, Rect(outer.x0, outer.y0, outer.x1, hole.y0));
      cell.add_rect(tech::NWell, Rect(outer.x0, hole.y0, hole.x0, hole.y1));
      cell.add_rect(tech::NWell, Rect(hole.x1, hole.y0, outer.x1, hole.y1));
      // The ring's top side runs on up into the VDD NWell: one well, tied by the ntap strip.
      cell.add_rect(tech::NWell, Rect(outer.x0, hole.y1, outer.x1, nw_y0));
      // The kit's DRC derives nBuLay under any NWell wider than about 3 um (NWell sized
      // -1.495 / +0.495 um): the NWell above the ring has it, so the drawn nBuLay runs on up
      // under that NWell and joins it (else NBL.b sees a 0.1 um gap between the two).
      cell.add_rect(tech::nBuLay, Rect(outer.x0, outer.y0, outer.x1,
                                       std::min(outer.y1 + 1500, nw_y0 + 1500)));
    } else {
      // The monitored NWell: its own island, NW.b1 from the VDD NWell.
      cell.add_rect(tech::NWell, Rect(tie.x0 - 400, nw_y0, region_edge, top));
    }
  }

  // --- wells, implants, ties, rails.
  // [x0, x1) minus the openings, pieces of at least `min_len`
  auto pieces = [&](Coord x0, Coord x1, Coord grow, Coord min_len) {
    std::vector<std::pair<Coord, Coord>> out;
    Coord x = x0;
    auto ops = openings;
    std::sort(ops.begin(), ops.end());
    for (const auto& [a, b] : ops) {
      if (a - grow > x && a - grow - x >= min_len) out.push_back({x, a - grow});
      x = std::max(x, b + grow);
    }
    if (x1 - x >= min_len) out.push_back({x, x1});
    return out;
  };
  for (const auto& [a, b] : pieces(main_nw_x0, W, 0, rule::NW_a))
    cell.add_rect(tech::NWell, Rect(a, nw_y0, b, top));
  if (p_x1 > p_x0)
    for (const auto& [a, b] : pieces(p_x0 - rule::pSD_i, p_x1 + rule::pSD_i, 0, rule::pSD_a))
      cell.add_rect(tech::pSD, Rect(a, yPb - rule::pSD_i, b, psd_y1));
  const Rect ptap(kMargin, kTapY0, W - kMargin, kTapY1);
  cell.add_rect(tech::Activ, ptap);
  cell.add_rect(tech::pSD, ptap.grown(rule::pSD_c1));
  contact_row(cell, ptap.x0, ptap.x1, ptap.y0);
  // the ntap strip stops NW.e (and more) short of each opening
  for (const auto& [a, b] : pieces(main_nw_x0 + kMargin, W - kMargin, kMargin, 2 * kPad)) {
    const Rect ntap(a, ntap_y0, b, ntap_y0 + kPad);
    cell.add_rect(tech::Activ, ntap);
    contact_row(cell, ntap.x0, ntap.x1, ntap.y0);
  }
  add_metal1_pin(cell, Rect(0, 0, W, kRail), "VSS");
  add_metal1_pin(cell, Rect(0, top - kRail, W, top), "VDD");
  static_assert(kTapY0 + rule::Cnt_c - rule::M1_c1 >= 0, "ptap contacts under the rail");

  // --- wires: columns to their tracks, tracks, pins.
  for (const auto& c : cols) {
    const Coord ty = track_y(c.net);
    Coord from = c.tag == "strap" ? (c.top ? top - kRail / 2 : kRail / 2) : y_dev.at(c.tag);
    cell.add_rect(tech::Metal1, Rect(c.x - rule::M1_a / 2, std::min(from, ty), c.x + rule::M1_a / 2,
                                     std::max(from, ty)));
    const Rect land = devices::draw_via1(cell, Point{c.x, ty});
    lm[c.net + ".via." + c.tag].push_back(land);
  }
  for (const auto& [n, s] : spans) {
    const Coord ty = track_y(n);
    cell.add_rect(tech::Metal2, Rect(s.x0, ty - rule::M2_a / 2, s.x1, ty + rule::M2_a / 2));
  }
  for (const auto& n : spec.left_pins) {
    const Coord ty = track_y(n);
    add_metal2_pin(cell, Rect(0, ty - rule::M2_a / 2, 1000, ty + rule::M2_a / 2), n);
  }
  for (const auto& n : spec.right_pins) {
    const Coord ty = track_y(n);
    add_metal2_pin(cell, Rect(W - 1000, ty - rule::M2_a / 2, W, ty + rule::M2_a / 2), n);
  }
  return cell;
}

}  // namespace yabis::cells
