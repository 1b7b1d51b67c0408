// yb_bbics_p at the design point X = 1, Y = 6.4667: device for device the hand-written LVS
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
      // Level shifters, pair and tail (source drawn left, drain right). The NMOS row starts
      // under the monitored NWell with the long sinks MF3S and MF2S (L = 16 um); the tail M4
      // (L = 12 um, an NMOS in an opening of the upper row's NWell) lies above MF2S, its drain
      // T beside the pair. The amplifier's outputs A and B are its slowest nodes (a few uA
      // into their capacitance): the mirror M10/M11 sits right above the pair. S2 (the
      // follower that carries the fault) stays short; S3 (static) may run longer.
      {"MF3", N, 300, 1000, "VDD", "VBP", "S3", "VSS"},
      {"MF3S", N, 150, 16000, "VSS", "SLEEPB", "S3", "VSS"},
      {"MF2S", N, 150, 16000, "S2", "SLEEPB", "VSS", "VSS"},
      {"M4", N, 150, 12000, "T", "SLEEPB", "VSS", "VSS", "MF2S", true},
      {"MF2", N, 300, 1000, "VDD", "VNW_MON", "S2", "VSS"},
      {"M2", N, 1200, 500, "A", "S2", "T", "VSS"},
      {"M10", P, 600, 1000, "A", "A", "VDD", "VDD", "M2"},
      {"M11", P, 600, 1000, "B", "A", "VDD", "VDD"},
      {"M3", N, 970, 500, "B", "S3", "T", "VSS"},
      // set device and flag latch right beside the pair: B, N1 and FN stay short
      {"M7", N, 150, 4000, "N1", "FN", "VSS", "VSS"},
      {"M5", N, 150, 4000, "FN", "N1", "VSS", "VSS"},
      {"M12", P, 600, 130, "N1", "B", "VDD", "VDD", "M3"},
      {"M8", P, 150, 130, "N1", "FN", "VDD", "VDD"},
      {"M6", P, 150, 130, "FN", "N1", "VDD", "VDD"},
      // reset
      {"M13", P, 600, 130, "FN", "RESETB", "VDD", "VDD"},
      {"M13B", N, 300, 130, "N1", "RESET", "VSS", "VSS"},
      {"MR1", P, 300, 130, "RESETB", "RESET", "VDD", "VDD"},
      {"MR2", N, 150, 130, "RESETB", "RESET", "VSS", "VSS", "MR1"},
      // outputs
      {"M16", P, 300, 130, "FLAG_N", "N1", "VDD", "VDD"},
      {"M17", N, 150, 130, "FLAG_N", "N1", "VSS", "VSS", "M16"},
      {"M14", P, 300, 130, "FLAG", "FLAG_N", "VDD", "VDD"},
      {"M15", N, 150, 130, "FLAG", "FLAG_N", "VSS", "VSS", "M14"},
  };
  s.left_pins = {"VNW_MON", "VBP", "SLEEP"};
  s.right_pins = {"RESET", "FLAG", "FLAG_N"};  // RESET beside the reset devices
  return s;
}

}  // namespace yabis::cells
