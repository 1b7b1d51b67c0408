#include "blocks/structures.h"

#include <stdexcept>
#include <string>

#include "blocks/m2_wiring.h"
#include "blocks/pins.h"
#include "cells/row_cell.h"
#include "tech/layers.h"
#include "tech/rules.h"

namespace yabis::blocks {
using geom::Cell;
using geom::Coord;
using geom::Rect;

namespace {

const Cell& need(geom::Library& lib, const char* name) {
  const Cell* c = lib.find(name);
  if (!c) throw std::runtime_error(std::string("structure needs cell ") + name);
  return *c;
}

Coord mid_y(const PinAccess& p) { return (p.pin.y0 + p.pin.y1) / 2; }

}  // namespace

Cell& inverter_chains(geom::Library& lib, Wells wells) {
  const Cell& tap = need(lib, "yb_tap");
  const Cell& inv = need(lib, "yb_inv_1");
  Cell& block = lib.new_cell(wells == Wells::Isolated ? "yb_chains_iso" : "yb_chains_plain");
  BlockCore core;
  core.rows = kChains;
  const std::vector<const Cell*> body(kChainLength, &inv);
  for (int r = 0; r < kChains; ++r) {
    core.placed.push_back(place_row(block, tap, body, r));
    const auto& row = core.placed.back();
    // row[0] and row.back() are taps; the inverters are row[1..kChainLength].
    for (int i = 1; i < kChainLength; ++i) {
      const PinAccess a = pin_access(row, i + 1, "A");
      connect_pins(block, pin_access(row, i, "Y"), a, mid_y(a));
    }
    const PinAccess in = pin_access(row, 1, "A");
    pin_stub(block, in, mid_y(in), "IN" + std::to_string(r));
    pin_stub(block, pin_access(row, kChainLength, "Y"), mid_y(pin_access(row, kChainLength, "A")),
             "OUT" + std::to_string(r));
  }
  for (const auto& p : core.placed[0]) core.width += cells::cell_width(*p.cell);
  finish_block(block, core, wells);
  return block;
}

Cell& ring_oscillator(geom::Library& lib) {
  const Cell& tap = need(lib, "yb_tap");
  const Cell& inv = need(lib, "yb_inv_1");
  const Cell& nand = need(lib, "yb_nand2_1");
  const Cell& buf = need(lib, "yb_buf_1");
  Cell& block = lib.new_cell("yb_ring_iso");
  std::vector<const Cell*> body{&nand};
  for (int i = 0; i < kRingInverters; ++i) body.push_back(&inv);
  body.push_back(&buf);
  BlockCore core;
  core.rows = 1;
  core.placed.push_back(place_row(block, tap, body, 0));
  const auto& row = core.placed[0];
  // row: tap, NAND (1), inverters (2 .. kRingInverters + 1), buffer, tap.
  const size_t g = 1, last = 1 + kRingInverters, out = 2 + kRingInverters;
  const PinAccess b = pin_access(row, g, "B");
  // The NAND's B and Y pins are too close for two Metal2 wires side by side, so its output
  // leaves above B and the feedback arrives from below B (M2.b apart from B's via).
  const Coord above_b = b.pin.y1 + rule::M2_b + rule::M2_a;
  const Coord below_b = b.pin.y0 - rule::M2_b - rule::M2_a;
  connect_pins(block, pin_access(row, g, "Y"), pin_access(row, g + 1, "A"), above_b);
  for (size_t i = g + 1; i < last; ++i) {
    const PinAccess a = pin_access(row, i + 1, "A");
    connect_pins(block, pin_access(row, i, "Y"), a, mid_y(a));
  }
  const PinAccess buf_a = pin_access(row, out, "A");
  connect_pins(block, pin_access(row, last, "Y"), buf_a, mid_y(buf_a));
  connect_pins(block, pin_access(row, last, "Y"), b, below_b);
  const PinAccess en = pin_access(row, g, "A");
  pin_stub(block, en, mid_y(en), "EN");
  pin_stub(block, pin_access(row, out, "X"), mid_y(buf_a), "OUT");
  for (const auto& p : row) core.width += cells::cell_width(*p.cell);
  finish_block(block, core, Wells::Isolated);
  return block;
}

}  // namespace yabis::blocks
