#include "cells/complex_gates.h"

#include <algorithm>

#include "cells/gate_builder.h"
#include "devices/contacts.h"
#include "tech/layers.h"
#include "tech/row.h"
#include "tech/rules.h"

namespace yabis::cells {
namespace {

// Half widths of the Metal1 around a contact (Cnt.a/2 + M1.c1 along the capped axis).
constexpr Coord kCap = rule::Cnt_a / 2 + rule::M1_c1;
constexpr Coord kHalf = rule::M1_a / 2;

Rect flat_pad(GateBuilder& b, int seg, int g, int t, Coord dx = 0) {
  return b.flat_poly_contact(seg, g, t, dx);
}

// Contacts of column (seg, col) on tracks t0..t1, joined by a vertical strip.
void strip(GateBuilder& b, int seg, int col, int t0, int t1) {
  for (int t = t0; t <= t1; ++t) b.contact(seg, col, t);
  b.wire({at(b.col_x(seg, col), t0), at(b.col_x(seg, col), t1)});
}

// Contact tracks of a row: N 0..1, P 6..8; the inner one (next to the channel) carries
// wires that pass over a rail column.
int first(Side s) { return s == Side::N ? 0 : 6; }
int last(Side s) { return s == Side::N ? 1 : 8; }
int inner(Side s) { return s == Side::N ? 1 : 6; }

// A rail column under a wire on the inner track: contacts on the outer track(s) only,
// strapped to its rail.
void rail_column(GateBuilder& b, int seg, int col, Side s) {
  const int t0 = s == Side::N ? 0 : 7, t1 = s == Side::N ? 0 : 8;
  for (int t = t0; t <= t1; ++t) b.contact(seg, col, t);
  b.to_rail(seg, col, t0);
}

// The frame's NWell stops at the cell edge; at a row end (no neighbour) the PMOS Activ
// must still sit NW.c inside it, so the NWell reaches past the edge by what the margin lacks.
void well_overhang(GateBuilder& b, int last_seg, int last_col) {
  const Coord reach = rule::Cnt_a / 2 + rule::Cnt_c;  // outer contact centre to Activ end
  const Coord left = b.col_x(0, 0) - reach;
  const Coord right = b.width() - (b.col_x(last_seg, last_col) + reach);
  const Coord ext = std::max<Coord>(0, rule::NW_c - std::min(left, right));
  if (ext > 0)
    b.cell().add_rect(tech::NWell, Rect(-ext, row::kWellEdge, b.width() + ext, row::kHeight));
}

// Left of column 0 by the M1.b room that gate 0's pad needs (XOR/XNOR n1 riser).
constexpr Coord kRiserShift = 80;

// XOR2 / XNOR2 share one single-Activ Euler path, gates B A B A n1 (dual rows swapped):
// n1 = NOR(A,B) (XOR) or NAND(A,B) (XNOR); its series chain hangs from the AOI/OAI's
// internal node p instead of the rail, which makes both rows Eulerian (10 devices, 7 sites).
//   XOR  N: VSS|B|n1|A|VSS|B|k|A|X|n1|VSS   P: n1|B|m|A|p|B|VDD|A|p|n1|X
//   XNOR N: n1|B|m|A|p|B|VSS|A|p|n1|Y       P: VDD|B|n1|A|VDD|B|k|A|Y|n1|VDD
// `xnor` mirrors the wiring between the rows: tracks 0,1 <-> 6..8, channel 2 <-> 5, 3 <-> 4.
Cell& draw_xor_like(geom::Library& lib, const std::string& name, const std::string& out,
                    bool xnor) {
  GateBuilder b(lib, name, {Segment{{"B", "A", "B", "A", "n1"}, std::vector<bool>(6, true)}});
  const auto cx = [&](int c) { return b.col_x(0, c); };
  const Side rail = xnor ? Side::P : Side::N, chain = xnor ? Side::N : Side::P;
  const int near = xnor ? 5 : 2;                          // channel track by the rail row
  const int pad_b = xnor ? 4 : 3, pad_a = xnor ? 3 : 4;
  // Rail row: rails at columns 0, 2, 5; n1 at 1; the output at 4; k (uncontacted) at 3.
  for (int c : {0, 2}) {
    strip(b, 0, c, first(rail), last(rail));
    b.to_rail(0, c, inner(rail));
  }
  strip(b, 0, 1, first(rail), last(rail));
  strip(b, 0, 4, first(rail), last(rail));
  rail_column(b, 0, 5, rail);
  // Chain row: n1 at 0, p at 2 and 4 (joined over the rail column 3), the output at 5.
  for (int c : {0, 2, 4, 5}) strip(b, 0, c, first(chain), last(chain));
  rail_column(b, 0, 3, chain);
  b.wire({at(cx(2), inner(chain)), at(cx(4), inner(chain))});
  // Output: rail-row column 4 along the inner track to a riser right of column 5 that
  // meets the chain row's column 5 (the riser keeps M1.b to gate n1's pad).
  const Coord xo = cx(5) + kRiserShift;
  b.wire({at(cx(4), inner(rail)), at(xo, inner(rail))});
  b.column_pin(out, xo, std::min(inner(rail), first(chain)), std::max(inner(rail), last(chain)));
  // n1: chain-row column 0 by a riser left of it (room for B's first pad), rail-row
  // column 1, and gate 4's pad, along the channel track next to the rail row.
  const Coord xn = cx(0) - kRiserShift;
  const Coord xg4 = b.gate_x(0, 4) - 5;  // pad M1.b from the output riser
  b.wire({at(xn, inner(chain)), at(xn, near), at(xg4, near)});
  b.wire({at(cx(1), inner(rail)), at(cx(1), near)});
  b.poly_contact(0, 4, pad_b, xg4 - b.gate_x(0, 4));
  b.wire({at(xg4, near), at(xg4, pad_b)});
  // Inputs: flat pads, one track per input, so the two wires cross nothing; the offsets
  // keep Gat.b between pads of neighbouring gates on the two tracks.
  const Rect b0 = flat_pad(b, 0, 0, pad_b, 55), b2 = flat_pad(b, 0, 2, pad_b);
  const Rect a1 = flat_pad(b, 0, 1, pad_a, 25), a3 = flat_pad(b, 0, 3, pad_a);
  b.pin("B", b0.united(b2));
  // B's bar runs between n1's wire and A's bar, each M1.b away: no Via1 landing fits on it.
  // Over its first pad, left of A's bar, it grows to a Via1 landing (0.29 x 0.21) towards A's
  // track, where only A's bar (M1.b to the side) is near.
  const Coord grow = rule::V1_a + 2 * rule::V1_c - rule::M1_a;
  const Coord land = rule::V1_a + 2 * rule::V1_c1;
  b.cell().add_rect(tech::Metal1, Rect(b0.x0, xnor ? b0.y0 - grow : b0.y0, b0.x0 + land,
                                       xnor ? b0.y1 : b0.y1 + grow));
  b.pin("A", a1.united(a3));
  well_overhang(b, 0, 5);
  return b.cell();
}

// yb_aoi21_1 / yb_oai21_1, gates A1 A2 B1 (all columns contacted: the parallel pair's
// middle column is a rail on one row):
//   AOI N: Y|A1|n|A2|VSS|B1|Y   P: p|A1|VDD|A2|p|B1|Y
//   OAI N: n|A1|VSS|A2|n|B1|Y   P: Y|A1|m|A2|VDD|B1|Y
Cell& draw_aoi_oai21(geom::Library& lib, const std::string& name, bool oai) {
  GateBuilder b(lib, name, {Segment{{"A1", "A2", "B1"}, {true, true, true, true}}});
  const auto cx = [&](int c) { return b.col_x(0, c); };
  const Side join = oai ? Side::N : Side::P;  // row where columns 0 and 2 are one net
  const Side yrow = oai ? Side::P : Side::N;  // row where column 0 is Y
  strip(b, 0, 0, first(join), last(join));
  strip(b, 0, 2, first(join), last(join));
  b.wire({at(cx(0), inner(join)), at(cx(2), inner(join))});
  rail_column(b, 0, 1, join);
  strip(b, 0, 0, first(yrow), last(yrow));
  rail_column(b, 0, 2, yrow);
  b.wire({at(cx(0), inner(yrow)), at(cx(3), inner(yrow))});
  strip(b, 0, 3, 0, 1);
  strip(b, 0, 3, 6, 8);
  b.column_pin("Y", cx(3), 0, 8);
  // Pads all shifted left alike: B1's pin keeps M1.b from the Y column, and neighbouring
  // pads keep Gat.b.
  b.input_pin("A1", 0, 0, 3, -85);
  b.input_pin("A2", 0, 1, 3, -85);
  b.input_pin("B1", 0, 2, 3, -85, Stripe::Both, Widen::Left);
  well_overhang(b, 0, 3);
  return b.cell();
}

// yb_mux2_1: Sb = !S, Z = AOI22(A0, Sb, A1, S), X = !Z; two Activ islands (the 12-device
// netlist has no single Euler path), gates S Sb A0 A1 | S Z:
//   N: Sb|S|VSS|Sb|k0|A0|Z|A1|k1   k1|S|VSS|Z|X     (S of island 0 is the inverter's NMOS,
//   P: Z|S|q|Sb|VDD|A0|q|A1|Z      Sb|S|VDD|Z|X      S of island 1 the AOI's: k1 adjoins)
// Sb crosses the Z and S wiring on one Metal2 wire; everything else is Metal1.
Cell& draw_mux2_1(geom::Library& lib) {
  GateBuilder b(lib, "yb_mux2_1", {Segment{{"S", "Sb", "A0", "A1"}, std::vector<bool>(5, true)},
                                   Segment{{"S", "Z"}, {true, true, true}}});
  const auto cx = [&](int s, int c) { return b.col_x(s, c); };
  // NMOS row: Sb at 0.0, VSS at 0.2 and 1.1, Z at 0.3, k1 at 0.4 and 1.0 (track 0, under
  // the Z wire on track 1).
  strip(b, 0, 0, 0, 1);
  strip(b, 0, 1, 0, 1);
  b.to_rail(0, 1, 1);
  strip(b, 0, 3, 0, 1);
  b.contact(0, 4, 0);
  b.contact(1, 0, 0);
  b.wire({at(cx(0, 4), 0), at(cx(1, 0), 0)});
  rail_column(b, 1, 1, Side::N);
  // PMOS row: Z at 0.0 and 0.4 (track 6), q at 0.1 and 0.3 (track 7) over VDD at 0.2
  // (track 8 only), Sb at 1.0, VDD at 1.1.
  strip(b, 0, 0, 6, 8);
  strip(b, 0, 4, 6, 8);
  b.wire({at(cx(0, 0), 6), at(cx(0, 4), 6)});
  strip(b, 0, 1, 7, 8);
  strip(b, 0, 3, 7, 8);
  b.wire({at(cx(0, 1), 7), at(cx(0, 3), 7)});
  b.contact(0, 2, 8);
  b.to_rail(0, 2, 8);
  strip(b, 1, 0, 6, 8);
  strip(b, 1, 1, 6, 8);
  b.to_rail(1, 1, 6);
  // Z: NMOS drain along track 1, PMOS drains down to track 5, both to a riser left of the
  // X column (M1.b) that carries gate Z's pad.
  const Coord xz = cx(1, 2) - kCap - rule::M1_b - kHalf;
  b.wire({at(cx(0, 3), 1), at(xz, 1), at(xz, 5), at(cx(0, 4), 5), at(cx(0, 4), 6)});
  b.poly_contact(1, 1, 3, -90);  // Gat.b from gate S's stripe
  // X: the last column on both rows; one NMOS contact, as one on track 1 would face Z's
  // riser (M1.b).
  b.contact(1, 2, 0);
  strip(b, 1, 2, 6, 8);
  b.column_pin("X", cx(1, 2), 0, 8);
  // Sb: NMOS drain to gate Sb's pad on track 2; PMOS drain over Metal2.
  b.wire({at(cx(0, 0), 1), at(cx(0, 0), 2), at(b.gate_x(0, 1), 2), at(b.gate_x(0, 1), 3)});
  flat_pad(b, 0, 1, 3);
  // Each Via1 landing is filled out to its contact patches: no M1.b notch between them.
  b.via1(at(cx(0, 0), 1));
  b.via1(at(cx(1, 0), 7));
  b.cell().add_rect(tech::Metal1, Rect(cx(0, 0) - kCap, GateBuilder::track(0) - kHalf,
                                       cx(0, 0) + kCap, GateBuilder::track(2) + kHalf));
  b.cell().add_rect(tech::Metal1, Rect(cx(1, 0) - kCap, GateBuilder::track(6) - kHalf,
                                       cx(1, 0) + kCap, GateBuilder::track(8) + kHalf));
  b.wire2({at(cx(0, 0), 1), at(cx(1, 0), 1), at(cx(1, 0), 7)});
  // S: both gates' pads on track 4 and one wire between them, above A0/A1/Sb's pads on
  // track 3. S of island 1 sits left so its pad keeps Gat.b from Z's.
  const Rect s0 = flat_pad(b, 0, 0, 4), s1 = flat_pad(b, 1, 0, 4, -60);
  b.pin("S", s0.united(s1));
  // A0, A1: flat pads on track 3 with pins down to track 2 (M1.d area).
  for (int g : {2, 3}) {
    const Rect pad = flat_pad(b, 0, g, 3);
    b.pin(g == 2 ? "A0" : "A1", Rect(pad.x0, GateBuilder::track(2) - kHalf, pad.x1, pad.y1));
  }
  well_overhang(b, 1, 2);
  return b.cell();
}

}  // namespace

void add_complex_cells(geom::Library& lib, std::vector<CellEntry>& out) {
  out.push_back({&draw_xor_like(lib, "yb_xor2_1", "X", false), CellClass::Core, {"X"}});
  out.push_back({&draw_xor_like(lib, "yb_xnor2_1", "Y", true), CellClass::Core, {"Y"}});
  out.push_back({&draw_aoi_oai21(lib, "yb_aoi21_1", false), CellClass::Core, {"Y"}});
  out.push_back({&draw_aoi_oai21(lib, "yb_oai21_1", true), CellClass::Core, {"Y"}});
  out.push_back({&draw_mux2_1(lib), CellClass::Core, {"X"}});
}

}  // namespace yabis::cells
