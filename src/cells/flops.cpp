// yb_dffq_1 and yb_dfrrq_1: master-slave D flip-flops on the row-cell frame.
//
// Circuit (schematics/yb_dfrrq_1.cdl): CLK -> cn -> cp; master = transmission gate D->m,
// forward NAND2(m, RESET_B) -> mb, clocked feedback mb->m (on while CLK=1); slave = clocked
// inverter mb->s (CLK=1), forward NAND2(s, RESET_B) -> sb, clocked feedback sb->s (CLK=0);
// Q = !sb. yb_dffq_1 has inverters in place of the NANDs.
//
// Floorplan, left to right:  G: cn|CLK|R|cn|cp   A: D|TG|m|mb|x1|FBMc|R   B: NAND M
//                            C: R|SLc|x2|mb|s|FBSc|x3|sb|R(|RB|z2|s|sb)   D: R|sb|Q
// Every latch node joins its N and P diffusion across the channel; the two clocks reach
// eight gate stripes on both sides of those joins, so they cross them on Metal2: a line
// over the NMOS row (cn) and one over the PMOS row (cp), with short vertical stubs to the
// clock pads. Everything else is Metal1 and poly. RESET_B runs along the NMOS row.
#include "cells/flops.h"

#include <algorithm>
#include <stdexcept>
#include <vector>

#include "cells/row_cell.h"
#include "cells/stack_geometry.h"
#include "devices/contacts.h"
#include "devices/mos.h"
#include "tech/layers.h"
#include "tech/row.h"
#include "tech/rules.h"

namespace yabis::cells {
namespace {

using devices::MosSpec;
using devices::MosType;

// Diffusion contact rows. P rows sit 30 nm above the gate builder's so that three channel
// tracks keep M1.b from them and from each other.
constexpr Coord kT0 = 560, kT1 = 900;
constexpr Coord kT6 = 2630, kT7 = 2970, kT8 = 3310;
// Channel levels: signal wires (kMid), data-gate pads and Z joins (kHigh), RESET_B pads
// (kLow). kHigh/kLow keep Cnt.e 0.14 from the Activ rows exactly.
constexpr Coord kMid = 1700, kHigh = 2130, kLow = 1270;
// Clock pads: N stripes contact at kPadN, P stripes at kPadP (Cnt.e with 15 nm to spare).
constexpr Coord kPadN = 1300, kPadP = 2100;
// Metal2 clock lines over the rows (cn below, cp above).
constexpr Coord kLineN = 560, kLineP = 3100;
// Activ keeps half of Act.b from the cell edge (rows end in a tap, whose NWell continues).
constexpr Coord kEdge = rule::Act_b / 2;
constexpr Coord kHalf = rule::M1_a / 2;
// Clock pad landings, M1.d on their own (0.24 x 0.38): below kMid / above it, each M1.b from
// a kMid wire; vias centred so that V1.c1 holds along y.
constexpr Coord kLandN0 = 1060, kLandN1 = 1440, kViaN = 1250;
constexpr Coord kLandP0 = 1960, kLandP1 = 2340, kViaP = 2150;
constexpr Coord kLandHalf = 120;
// A pad beside a contacted column 0.255 away keeps M1.b with this shift away from it.
constexpr Coord kPadShift = 85;
// Pins are one Via1 Metal1 landing wide (V1.a plus V1.c on both sides), so that a router's
// Via1 lands inside the pin; kPinGrow is what a 0.16 wire gains on one side.
constexpr Coord kPinW = rule::V1_a + 2 * rule::V1_c;
constexpr Coord kPinGrow = kPinW - rule::M1_a;
constexpr Coord kPinLong = rule::V1_a + 2 * rule::V1_c1;

struct SegDef {
  Coord gap;                 // Activ space before this segment (ignored for the first)
  std::vector<bool> split;   // per gate: N and P stripes drawn apart
};

class Flop {
 public:
  Flop(geom::Library& lib, const std::string& name, const std::vector<SegDef>& defs)
      : cell_(lib.new_cell(name)) {
    Coord span = 0;
    for (size_t i = 0; i < defs.size(); ++i) span += width(defs[i]) + (i ? defs[i].gap : 0);
    const int sites = static_cast<int>((span + 2 * kEdge + row::kSite - 1) / row::kSite);
    draw_row_frame(cell_, sites, FrameOptions{});
    Coord x = (row::sites(sites) - span) / 2 / geom::kGrid * geom::kGrid;
    for (size_t i = 0; i < defs.size(); ++i) {
      if (i) x += defs[i].gap;
      x = place(defs[i], x);
    }
  }
  Cell& cell() { return cell_; }
  Coord col(int s, int c) const { return cols_.at(s).at(c); }
  Coord gate(int s, int g) const { return gates_.at(s).at(g); }

  // Diffusion contact with its M1 patch (M1.c1 caps along x, one track tall).
  void contact(int s, int c, Coord y) {
    const Coord x = col(s, c), h = rule::Cnt_a / 2;
    cell_.add_rect(tech::Cont, Rect(x - h, y - h, x + h, y + h));
    cell_.add_rect(tech::Metal1, Rect(x - h - rule::M1_c1, y - h, x + h + rule::M1_c1, y + h));
  }
  void contacts(int s, int c, std::vector<Coord> ys) {
    for (Coord y : ys) contact(s, c, y);
    const auto [lo, hi] = std::minmax_element(ys.begin(), ys.end());
    wire({{col(s, c), *lo}, {col(s, c), *hi}});
  }
  // Source column: VSS contact on T0 only (T1 stays free for RESET_B), VDD on T7/T8.
  void rails(int s, int c) {
    contact(s, c, kT0);
    contacts(s, c, {kT7, kT8});
    wire({{col(s, c), 0}, {col(s, c), kT0}});
    wire({{col(s, c), kT7}, {col(s, c), row::kHeight}});
  }
  // Poly contact of gate (s, g) at p, bridged to the gate at pad height: a split gate's
  // N stripe ends Gat.c above the NMOS (1.23), its P stripe Gat.c below the PMOS (2.17),
  // so a pad at kPadN reaches only the N stripe and one at kPadP only the P stripe.
  void pad(int s, int g, Point p) {
    const Rect r = devices::draw_poly_contact(cell_, p);
    const Coord gx = gate(s, g), gh = rule::Gat_a / 2;
    cell_.add_rect(tech::GatPoly, Rect(std::min(r.x0, gx - gh), r.y0, std::max(r.x1, gx + gh), r.y1));
  }
  // Signal pad: poly contact plus M1 with M1.c1 caps along y.
  void signal_pad(int s, int g, Point p) {
    pad(s, g, p);
    const Coord h = rule::Cnt_a / 2;
    cell_.add_rect(tech::Metal1, Rect(p.x - h, p.y - h - rule::M1_c1, p.x + h, p.y + h + rule::M1_c1));
  }
  // Clock pad: poly contact at p, Via1 at v, M1 landing `land` (>= M1.d on its own) and a
  // Metal2 stub from the via to the clock line at line_y.
  void clock_pad(int s, int g, Point p, Point v, const Rect& land, Coord line_y) {
    pad(s, g, p);
    cell_.add_rect(tech::Metal1, land);  // encloses the via (V1.c/V1.c1) as drawn
    const Coord h = rule::V1_a / 2;
    cell_.add_rect(tech::Via1, Rect(v.x - h, v.y - h, v.x + h, v.y + h));
    wire2({v, {v.x, line_y}});
  }
  void via(Point p) { devices::draw_via1(cell_, p); }
  void wire(std::vector<Point> pts) { path(tech::Metal1, pts, kHalf, kHalf); }
  void wire2(std::vector<Point> pts) {
    path(tech::Metal2, pts, rule::M2_a / 2, rule::V1_a / 2 + rule::M2_c1);
  }
  void pin(const std::string& name, const Rect& r) { add_metal1_pin(cell_, r, name); }
  // More Metal1 pin shape for the pin drawn as `pin`: no text of its own, so it must hold
  // that pin's text (at the pin rectangle's centre), which names both shapes in the LEF.
  void pin_extension(const Rect& pin, const Rect& r) {
    Point c = pin.center();  // where add_metal1_pin puts the text (floored to the grid)
    c.x -= c.x % geom::kGrid;
    c.y -= c.y % geom::kGrid;
    if (!(r.x0 <= c.x && c.x <= r.x1 && r.y0 <= c.y && c.y <= r.y1))
      throw std::logic_error(cell_.name() + ": pin extension misses the pin's text");
    cell_.add_rect(tech::Metal1, r);
    cell_.add_rect(tech::Metal1_pin, r);
  }

 private:
  static MosSpec spec(const SegDef& d, MosType t, Coord w) {
    MosSpec m{t, w, rule::Gat_a, std::vector<bool>(d.split.size() + 1, true)};
    m.draw_contacts = false;
    return m;
  }
  static Coord width(const SegDef& d) { return devices::mos_width(spec(d, MosType::N, stack::kNmosW)); }

  Coord place(const SegDef& d, Coord x0) {
    const auto n = devices::draw_mos(cell_, spec(d, MosType::N, stack::kNmosW), x0, stack::kNmosY0);
    const auto p = devices::draw_mos(cell_, spec(d, MosType::P, stack::kPmosW), x0, stack::kPmosY0);
    std::vector<Coord> cx, gx;
    for (size_t c = 0; c < n.columns.size(); ++c)
      cx.push_back(n.columns[c].x0 + (c == 0 ? rule::Cnt_c : rule::Cnt_f) + rule::Cnt_a / 2);
    for (size_t g = 0; g < n.gates.size(); ++g) {
      gx.push_back((n.gates[g].x0 + n.gates[g].x1) / 2);
      if (!d.split[g])
        cell_.add_rect(tech::GatPoly, Rect(n.gates[g].x0, n.gates[g].y1, n.gates[g].x1, p.gates[g].y0));
    }
    cols_.push_back(cx);
    gates_.push_back(gx);
    return n.activ.x1;
  }
  // Manhattan path of width 2*half; segment ends extend by `cap`.
  void path(Layer layer, std::vector<Point> pts, Coord half, Coord cap) {
    if (pts.size() == 1) pts.push_back(pts[0]);
    for (size_t i = 0; i + 1 < pts.size(); ++i) {
      const Point a = pts[i], b = pts[i + 1];
      const bool vertical = a.x == b.x;
      const Coord hx = vertical ? half : cap, hy = vertical ? cap : half;
      cell_.add_rect(layer, Rect(std::min(a.x, b.x) - hx, std::min(a.y, b.y) - hy,
                                 std::max(a.x, b.x) + hx, std::max(a.y, b.y) + hy));
    }
  }

  Cell& cell_;
  std::vector<std::vector<Coord>> cols_, gates_;
};

// Segment indices.
enum { G = 0, A = 1, B = 2, C = 3, D = 4 };

geom::Cell& draw_flop(geom::Library& lib, const std::string& name, bool reset) {
  // Gap G-A: the D hook keeps 0.39 from G's cp column (its T1 patch, M1.b).
  std::vector<SegDef> defs{
      {0, {false, false}},                        // G: CLK, cn
      {345, {true, false, true}},                 // A: TG, mb, FBMc
      {210, reset ? std::vector<bool>{false, false} : std::vector<bool>{false}},
      {210,
       reset ? std::vector<bool>{true, false, true, false, false, false}
             : std::vector<bool>{true, false, true, false, false}},
      {210, {false}},                             // D: sb -> Q
  };
  Flop f(lib, name, defs);
  const Coord pw = kLandHalf;

  // ---- G: cn = !CLK (col 0), cp = !cn (col 2). Columns span N to P as chords.
  for (int c : {0, 2}) {
    f.contacts(G, c, {kT0, kT1, kT6, kT7, kT8});
  }
  f.rails(G, 1);
  // cn's via lands on its N contacts; one block over both avoids an M1.b notch.
  f.wire({{f.col(G, 0) - 50, kT0}, {f.col(G, 0) - 50, kT1}});
  f.wire({{f.col(G, 0) + 50, kT0}, {f.col(G, 0) + 50, kT1}});
  f.via({f.col(G, 0), kLineN});
  f.via({f.col(G, 2), kLineP});
  const Coord gclk = f.gate(G, 0), ginv = f.gate(G, 1);
  f.signal_pad(G, 0, {gclk + 105, 1845});
  f.pin("CLK", Rect(gclk + 5, 1620, gclk + 5 + kPinW, 2070));
  f.clock_pad(G, 1, {ginv - 110, kPadN}, {ginv - 140, 1270},
              Rect(ginv - 275, 1105, ginv - 5, 1440), kLineN);

  // ---- A: D |TG| m |mb| x1 |FBMc| R
  const Coord d0 = f.col(A, 0), m0 = f.col(A, 1), tg = f.gate(A, 0), gmb = f.gate(A, 1),
              fbm = f.gate(A, 2);
  const Coord xd = d0 - 255;  // D's N-P join, left of TG so that TG's pads fit
  f.contact(A, 0, kT0);
  f.contacts(A, 0, {kT6, kT7, kT8});
  f.wire({{d0, kT0}, {xd, kT0}, {xd, kT6}, {d0, kT6}});
  const Rect d_wire(xd - kHalf, kT0 - kHalf, xd + kHalf, kT6 + kHalf);
  // D's Via1 landing: on the wire's left, level with TG's cp landing (kLandP0..kLandP1). A
  // router's Via1 there leaves Metal2 westwards between the cn column (top kLandN1) and the
  // cp line (kLineP); lower down, at kMid, its Metal2 was boxed in (M2.b on every side:
  // DRT-0073 "no access point"). The left edge keeps M1.b from the column at xd - 470.
  // The landing carries the pin's text (the wire's centre lies outside it).
  const Rect d_land(xd + kHalf - kPinW, kLandP0 - 30, xd + kHalf, kLandP1 + 20);
  f.pin("D", d_land);
  f.pin_extension(d_land, d_wire);
  f.contacts(A, 1, {kT0, kT7, kT8});  // m: chord from the N row to the P row
  f.rails(A, 3);
  // TG: cn on N, cp on P; both pads between D's join and m's chord.
  f.clock_pad(A, 0, {tg - 125, kPadN}, {tg - 125, kViaN},
              Rect(tg - 125 - pw, kLandN0, tg - 125 + pw, kLandN1), kLineN);
  f.clock_pad(A, 0, {tg - 125, kPadP}, {tg - 125, kViaP},
              Rect(tg - 125 - pw, kLandP0, tg - 125 + pw, kLandP1), kLineP);
  // FBMc: cp on N, cn on P; the P pad reaches over the R column (segment end).
  f.clock_pad(A, 2, {fbm - 100, kPadN}, {fbm - 100, kViaN},
              Rect(fbm - 100 - pw, kLandN0, fbm - 100 + pw, kLandN1), kLineP);
  f.clock_pad(A, 2, {fbm + 320, kPadP}, {fbm + 320, kViaP},
              Rect(fbm + 320 - pw, kLandP0, fbm + 320 + pw, kLandP1), kLineN);
  // mb gate: pad high, fed from the P row (T6) past the FBMc and R columns.
  f.signal_pad(A, 1, {gmb + 100, kHigh});

  // ---- B: forward gate m -> mb.
  Coord mb_x;      // x where mb leaves B towards C on kMid
  Coord mb_top;    // P-row column carrying mb that the T6 wire reaches
  if (reset) {
    // (mb,VDD) |m| (z1,mb) |RB| R: mb is a Z from col 0 (N) up to kLow, over to col 1 and up
    // to its P contacts; m reaches its pad above the Z. R last: RESET_B leaves on T1.
    f.contact(B, 0, kT1);
    f.contacts(B, 0, {kT7, kT8});
    f.wire({{f.col(B, 0), kT7}, {f.col(B, 0), row::kHeight}});
    f.contacts(B, 1, {kT6, kT7, kT8});
    f.rails(B, 2);
    f.wire({{f.col(B, 0), kT1}, {f.col(B, 0), kLow}, {f.col(B, 1), kLow}, {f.col(B, 1), kT6}});
    const Coord gm = f.gate(B, 0);
    f.signal_pad(B, 0, {gm - kPadShift, kMid});
    f.wire({{m0, kMid}, {gm - kPadShift, kMid}});
    mb_x = f.col(B, 1);
    mb_top = f.col(B, 1);
  } else {
    // R |m| (mb,mb): mb is a plain chord.
    f.rails(B, 0);
    f.contacts(B, 1, {kT0, kT1, kT6, kT7, kT8});
    const Coord gm = f.gate(B, 0);
    f.signal_pad(B, 0, {gm - kPadShift, kMid});
    f.wire({{m0, kMid}, {gm - kPadShift, kMid}});
    mb_x = f.col(B, 1);
    mb_top = mb_x;
  }
  f.wire({{gmb + 100, kHigh}, {gmb + 100, kT6}, {mb_top, kT6}});

  // ---- C: R |SLc| x2 |mb| s |FBSc| x3 |sb| R ...
  const Coord slc = f.gate(C, 0), gmb2 = f.gate(C, 1), s0 = f.col(C, 2), fbs = f.gate(C, 2),
              gsb = f.gate(C, 3);
  f.rails(C, 0);
  f.rails(C, 4);
  // SLc: cp on N, cn on P (P pad over the R column, segment start). The N landing stays
  // M1.b above T1 where RESET_B passes.
  f.clock_pad(C, 0, {slc - 320, kPadP}, {slc - 320, kViaP},
              Rect(slc - 320 - pw, kLandP0, slc - 320 + pw, kLandP1), kLineN);
  f.clock_pad(C, 0, {slc + 100, kPadN}, {slc + 90, kPadN},
              Rect(slc - 100, kT1 + kHalf + rule::M1_b, slc + 240, kLandN1), kLineP);
  // mb into the slave's data gate.
  f.signal_pad(C, 1, {gmb2 - 100, kHigh});
  f.wire({{mb_x, kMid}, {gmb2 - 100, kMid}, {gmb2 - 100, kHigh}});
  // s: chord; its N contact on T1 only when RESET_B passes underneath on T0.
  if (reset) f.contacts(C, 2, {kT1, kT6, kT7, kT8});
  else f.contacts(C, 2, {kT0, kT1, kT6, kT7, kT8});
  // FBSc: cn on N, cp on P, both pads between s's chord and the sb gate.
  // The N landing stays M1.b above T1, where RESET_B jogs up at x3.
  f.clock_pad(C, 2, {fbs + 110, kPadN}, {fbs + 170, kPadN},
              Rect(fbs + 5, kT1 + kHalf + rule::M1_b, fbs + 335, kLandN1), kLineN);
  f.clock_pad(C, 2, {fbs + 110, kPadP}, {fbs + 170, kViaP},
              Rect(fbs + 5, kLandP0, fbs + 335, kLandP1), kLineP);
  // sb gate (FBS data): pad high, fed from the P row.
  f.signal_pad(C, 3, {gsb + 100, kHigh});
  Coord sb_x;
  if (reset) {
    // R |RB| (z2,sb) |s| (sb,VDD): sb is a Z like mb.
    f.contacts(C, 5, {kT6, kT7, kT8});
    f.contacts(C, 6, {kT0, kT1});
    f.contacts(C, 6, {kT7, kT8});
    f.wire({{f.col(C, 6), kT7}, {f.col(C, 6), row::kHeight}});
    f.wire({{f.col(C, 6), kT1}, {f.col(C, 6), kHigh}, {f.col(C, 5), kHigh}, {f.col(C, 5), kT6}});
    const Coord gs = f.gate(C, 5);
    f.signal_pad(C, 5, {gs - kPadShift, kMid});
    f.wire({{s0, kMid}, {gs - kPadShift, kMid}});
    f.wire({{gsb + 100, kHigh}, {gsb + 100, kT6}, {f.col(C, 5), kT6}});
    sb_x = f.col(C, 6);
  } else {
    // R |s| (sb,sb): the s pad sits low, clear of the sb pad's poly (Gat.b).
    f.contacts(C, 5, {kT0, kT1, kT6, kT7, kT8});
    const Coord gs = f.gate(C, 4);
    f.signal_pad(C, 4, {gs - kPadShift, kPadN});
    f.wire({{s0, kMid}, {gs - kPadShift, kMid}, {gs - kPadShift, kPadN}});
    f.wire({{gsb + 100, kHigh}, {gsb + 100, kT6}, {f.col(C, 5), kT6}});
    sb_x = f.col(C, 5);
  }

  // ---- D: Q = !sb
  f.rails(D, 0);
  const Coord gq = f.gate(D, 0), q = f.col(D, 1);
  f.signal_pad(D, 0, {gq - kPadShift, kMid});
  f.wire({{sb_x, kMid}, {gq - kPadShift, kMid}});
  f.contacts(D, 1, {kT0, kT1, kT6, kT7, kT8});
  f.pin("Q", Rect(q - kHalf, kT0 - kHalf, q + kHalf + kPinGrow, kT8 + kHalf));

  // ---- RESET_B: pads low on both NAND gates, joined along the NMOS row tracks: T1 over
  // the R columns (VSS on T0), T0 under s (contact on T1), jogs at the uncontacted x2, x3.
  if (reset) {
    const Coord r1 = f.gate(B, 1) + kPadShift, r2 = f.gate(C, 4) - kPadShift;
    f.signal_pad(B, 1, {r1, kLow});
    f.signal_pad(C, 4, {r2, kLow});
    f.wire({{r1, kLow}, {r1, kT1}, {slc + 140, kT1}, {slc + 140, kT0}, {f.col(C, 3), kT0},
            {f.col(C, 3), kT1}, {r2, kT1}, {r2, kLow}});
    f.pin("RESET_B", Rect(r2 - kHalf - kPinGrow, kT1 - kHalf, r2 + kHalf, kLow + rule::Cnt_a / 2 + rule::M1_c1));
  }

  // ---- Clock lines: cn over the NMOS row, cp over the PMOS row, to FBSc's stubs.
  f.wire2({{f.col(G, 0), kLineN}, {fbs + 170, kLineN}});
  f.wire2({{f.col(G, 2), kLineP}, {fbs + 170, kLineP}});
  return f.cell();
}

}  // namespace

void add_flop_cells(geom::Library& lib, std::vector<CellEntry>& out) {
  out.push_back({&draw_flop(lib, "yb_dffq_1", false), CellClass::Core, {"Q"}});
  out.push_back({&draw_flop(lib, "yb_dfrrq_1", true), CellClass::Core, {"Q"}});
}

}  // namespace yabis::cells
