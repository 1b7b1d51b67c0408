// The test chip's shift-register structure (issue 5): a scan chain of our flip-flops.
#pragma once
#include "geom/library.h"

namespace yabis::blocks {

inline constexpr int kShiftStages = 16;
// Four flip-flops a row, two on each side of a middle tap: every device stays within LU.a of
// a tap. Rows come in pairs that share a clock line (see shift_register.cpp).
inline constexpr int kFlopsPerRow = 4;
inline constexpr int kShiftRows = kShiftStages / kFlopsPerRow;
static_assert(kShiftStages % kFlopsPerRow == 0 && kShiftRows % 2 == 0, "whole row pairs");

// "yb_shiftreg": kShiftStages yb_dfrrq_1, Q of each into D of the next, on wells tied to the
// rails (as yb_chains_plain). Pins D (scan-in, first stage), Q (scan-out, last stage), CLK,
// RESET_B (every stage's asynchronous clear), VDD, VSS. The clock is a two-leaf tree: CLK
// drives one yb_buf_4 per row pair, each buffer the eight flip-flops of its pair.
geom::Cell& shift_register(geom::Library& lib);

}  // namespace yabis::blocks
