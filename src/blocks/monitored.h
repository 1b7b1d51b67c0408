// The isolated-NMOS monitored block (issue 5): yb_chains_iso with the NMOS-side sensor
// yb_bbics_n on its isolated p-well (VPW) and the PMOS-side sensor yb_bbics_p on its NWell
// (VNW), in one pad-pitch slot.
#pragma once
#include "geom/library.h"

namespace yabis::blocks {

// "yb_monitored": needs yb_chains_iso, yb_bbics_n and yb_bbics_p in `lib` (throws if not).
// Placed bottom to top: yb_bbics_p, yb_chains_iso (mirrored: its wells leave on the left,
// its VDD strap on the right), yb_bbics_n (mirrored about x: its VDD rail faces the chains).
// The wells VPW / VNW are internal nets (a pad on them would load the well that the sensor
// watches); the pads bias them through the sensors' ties from VBN / VBP.
// Pins: IN<k>, OUT<k>, VDD, VSS (the chains' own), SLEEP and RESET (shared by both
// sensors), VBN, VBP, FLAG_N_SIDE, FLAG_P_SIDE (each sensor's FLAG; FLAG_N stays inside).
geom::Cell& monitored_block(geom::Library& lib);

}  // namespace yabis::blocks
