// yb_bbics_p at the design point X = 1, Y = 5.2667: device for device the hand-written LVS
// reference schematics/sensors/yb_bbics_p.cdl (names as there; W, L in nm).
#include "cells/sensor_layout.h"

namespace yabis::cells {

SensorSpec sensor_p_spec() {
  const auto N = devices::MosType::N, P = devices::MosType::P;
  SensorSpec s;
  s.name = "yb_bbics_p";
  s.mon = "VNW_MON";
  s.devices = {
      // in the monitored NWell: the tie and the sleep transistor
      {"M1", P, 150, 1000, "VNW_MON", "VSS", "VBP", "VNW_MON"},
      {"M9", P, 1000, 130, "VNW_MON", "SLEEPB", "VDD", "VNW_MON"},
      // SLEEP inverter
      {"MS1", P, 300, 130, "SLEEPB", "SLEEP", "VDD", "VDD"},
      {"MS2", N, 150, 130, "SLEEPB", "SLEEP", "VSS", "VSS"},
      // level-shifting source followers and their sinks
      {"MF2", N, 300, 1000, "VDD", "VNW_MON", "S2", "VSS"},
      {"MF2S", N, 150, 16000, "S2", "SLEEPB", "VSS", "VSS"},
      {"MF3", N, 300, 1000, "VDD", "VBP", "S3", "VSS"},
      {"MF3S", N, 150, 16000, "S3", "SLEEPB", "VSS", "VSS"},
      // amplifier
      {"M2", N, 1200, 500, "A", "S2", "T", "VSS"},
      {"M4", N, 150, 12000, "T", "SLEEPB", "VSS", "VSS"},
      {"M3", N, 790, 500, "B", "S3", "T", "VSS"},
      {"M10", P, 600, 1000, "A", "A", "VDD", "VDD"},
      {"M11", P, 600, 1000, "B", "A", "VDD", "VDD"},
      // set device and flag latch
      {"M12", P, 600, 130, "N1", "B", "VDD", "VDD"},
      {"M7", N, 150, 4000, "N1", "FN", "VSS", "VSS"},
      {"M8", P, 150, 130, "N1", "FN", "VDD", "VDD"},
      {"M5", N, 150, 4000, "FN", "N1", "VSS", "VSS"},
      {"M6", P, 150, 130, "FN", "N1", "VDD", "VDD"},
      // reset
      {"M13", P, 600, 130, "FN", "RESETB", "VDD", "VDD"},
      {"M13B", N, 300, 130, "N1", "RESET", "VSS", "VSS"},
      {"MR1", P, 300, 130, "RESETB", "RESET", "VDD", "VDD"},
      {"MR2", N, 150, 130, "RESETB", "RESET", "VSS", "VSS"},
      // outputs
      {"M16", P, 300, 130, "FLAG_N", "N1", "VDD", "VDD"},
      {"M17", N, 150, 130, "FLAG_N", "N1", "VSS", "VSS"},
      {"M14", P, 300, 130, "FLAG", "FLAG_N", "VDD", "VDD"},
      {"M15", N, 150, 130, "FLAG", "FLAG_N", "VSS", "VSS"},
  };
  s.left_pins = {"VNW_MON", "VBP", "SLEEP", "RESET"};
  s.right_pins = {"FLAG", "FLAG_N"};
  return s;
}

}  // namespace yabis::cells
