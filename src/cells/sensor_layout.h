// Layout of a bulk current sensor (yb_bbics_n / yb_bbics_p) from its device list: one line
// of single-finger devices, PMOS in an NWell row on top, NMOS below, and a routing channel
// between them (Metal2 tracks, one net per track segment, Metal1 columns from each terminal).
// Every terminal that enters the channel owns its x column (the two rows interleave, each
// with its own cursor), so Metal1 columns never meet and Metal2 tracks never cross: the
// wiring is correct by construction and only the track count depends on the nets.
// The source terminal is drawn on the left, the drain on the right.
#pragma once
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "devices/mos.h"
#include "geom/library.h"

namespace yabis::cells {

struct SensorDevice {
  SensorDevice(std::string name_, devices::MosType type_, geom::Coord w_, geom::Coord l_,
               std::string d_, std::string g_, std::string s_, std::string b_,
               std::string after_ = "", bool upper_ = false)
      : name(std::move(name_)), type(type_), w(w_), l(l_), d(std::move(d_)), g(std::move(g_)),
        s(std::move(s_)), b(std::move(b_)), after(std::move(after_)), upper(upper_) {}
  std::string name;             // schematic name (M9, MR1...), for the landmarks
  devices::MosType type;
  geom::Coord w, l;
  std::string d, g, s, b;       // nets; b is the rail's net or the monitored bulk
  // Optional: placed no further left than this (earlier) device's source column, so that a
  // device of one row can sit beside a long device of the other.
  std::string after;
  // An NMOS drawn in the PMOS row, in a gap of its NWell (bulk: the substrate, VSS): a long
  // NMOS beside the PMOS row's short devices instead of lengthening the NMOS row.
  bool upper;
};

struct SensorSpec {
  std::string name;             // cell name
  std::string mon;              // monitored bulk net (VPW_MON / VNW_MON)
  // Devices whose bulk is `mon` come first (they sit in the monitored well's own region:
  // an isolated p-well on the NMOS side, a separate NWell on the PMOS side); the rest in
  // the order given (neighbours in the list share short tracks).
  std::vector<SensorDevice> devices;
  std::vector<std::string> left_pins, right_pins;   // Metal2 pins at the cell edges
};

// Rectangles the planted-fault scripts remove on a copy (cell coordinates, nm), by name:
// "<device>.<terminal>.cont" (its diffusion contacts), "<net>.via.<device>.<terminal>",
// "tie.cont" (the monitored well's own tie).
using Landmarks = std::map<std::string, std::vector<geom::Rect>>;

geom::Cell& draw_sensor(geom::Library& lib, const SensorSpec& spec, Landmarks* marks = nullptr);

// The two sensors at the design point of reports/sensor/design_point.json.
SensorSpec sensor_n_spec();
SensorSpec sensor_p_spec();

}  // namespace yabis::cells
