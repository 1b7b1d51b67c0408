// The test chip's structures, each a block of our own row cells (issue 5).
#pragma once
#include "blocks/block_frame.h"
#include "geom/library.h"

namespace yabis::blocks {

inline constexpr int kChains = 10;
inline constexpr int kChainLength = 10;
// Ring: one NAND2 (enable) and this many inverters, an odd number of inversions.
inline constexpr int kRingInverters = 10;
static_assert(kRingInverters % 2 == 0, "NAND + even inverters = odd ring");

// "yb_chains_iso" (Isolated) or "yb_chains_plain": kChains chains of kChainLength
// yb_inv_1, one chain a row; pins IN<k>, OUT<k>, VDD, VSS (+ VNW, VPW when isolated).
geom::Cell& inverter_chains(geom::Library& lib, Wells wells);

// "yb_ring_iso": EN -> yb_nand2_1 -> kRingInverters yb_inv_1 -> back to the NAND; the last
// inverter also drives a yb_buf_1 to OUT. On the isolated bulk; pins EN, OUT, VDD, VSS,
// VNW, VPW.
geom::Cell& ring_oscillator(geom::Library& lib);

}  // namespace yabis::blocks
