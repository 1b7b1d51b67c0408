// yb_bbics_n at the design point X = 4, Y = 6.8: device for device the hand-written LVS
// reference schematics/sensors/yb_bbics_n.cdl (names as there; W, L in nm).
#include "cells/sensor_layout.h"

namespace yabis::cells {

SensorSpec sensor_n_spec() {
  const auto N = devices::MosType::N, P = devices::MosType::P;
  SensorSpec s;
  s.name = "yb_bbics_n";
  s.mon = "VPW_MON";
  s.devices = {
      // in the monitored (isolated) p-well: the tie and the sleep transistor
      {"M1", N, 150, 3000, "VPW_MON", "VDD", "VBN", "VPW_MON"},
      {"M9", N, 1000, 130, "VPW_MON", "SLEEP", "VSS", "VPW_MON"},
      // amplifier (source drawn left, drain right: the tail T sits between M4, M2 and M3)
      {"M4", P, 150, 4000, "T", "SLEEP", "VDD", "VDD"},
      {"M2", P, 1200, 500, "A", "VPW_MON", "T", "VDD"},
      {"M10", N, 300, 1000, "A", "A", "VSS", "VSS", "M2"},
      {"M3", P, 1020, 500, "B", "VBN", "T", "VDD"},
      {"M11", N, 300, 1000, "B", "A", "VSS", "VSS", "M3"},
      // set device and flag latch
      {"M12", N, 1200, 130, "N1", "B", "VSS", "VSS"},
      {"M7", P, 150, 4000, "N1", "FN", "VDD", "VDD"},
      {"M8", N, 600, 130, "N1", "FN", "VSS", "VSS", "M7"},
      {"M5", P, 150, 4000, "FN", "N1", "VDD", "VDD"},
      {"M6", N, 600, 130, "FN", "N1", "VSS", "VSS", "M5"},
      // reset
      {"M13", N, 300, 130, "FN", "RESET", "VSS", "VSS"},
      {"M13B", P, 600, 130, "N1", "RESETB", "VDD", "VDD"},
      {"MR1", P, 300, 130, "RESETB", "RESET", "VDD", "VDD"},
      {"MR2", N, 150, 130, "RESETB", "RESET", "VSS", "VSS", "MR1"},
      // outputs
      {"M14", P, 300, 130, "FLAG", "N1", "VDD", "VDD"},
      {"M15", N, 150, 130, "FLAG", "N1", "VSS", "VSS", "M14"},
      {"M16", P, 300, 130, "FLAG_N", "FLAG", "VDD", "VDD"},
      {"M17", N, 150, 130, "FLAG_N", "FLAG", "VSS", "VSS", "M16"},
  };
  s.left_pins = {"VPW_MON", "VBN", "SLEEP"};
  // RESET enters beside the reset devices: a track along the cell would couple its edge
  // into every node it passes.
  s.right_pins = {"RESET", "FLAG", "FLAG_N"};
  return s;
}

}  // namespace yabis::cells
