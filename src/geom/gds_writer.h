// GDSII stream writer. Output is deterministic: the same Library gives the same bytes.
#pragma once

#include <string>

#include "geom/cell.h"
#include "geom/library.h"

namespace yabis::geom {

struct GdsOptions {
    double user_unit = 0.001;      // size of one DBU in user units (um): 1 nm = 0.001 um
    double meters_per_dbu = 1e-9;  // size of one DBU in metres
    // Fixed timestamp (written as both modification and access time) for determinism.
    int year = 2026, month = 1, day = 1, hour = 0, minute = 0, second = 0;
};

// Writes cells children-first: BOUNDARY per shape, TEXT per label, SREF/AREF per instance
// (STRANS + ANGLE only when the orient is not R0). Throws std::invalid_argument when a shape
// point, an instance origin or an array pitch is off the 5 nm grid (labels may be off grid),
// or two written cells share a name; std::runtime_error when the file cannot be written.
void write_gds(const Library& lib, const std::string& path, const GdsOptions& opt = {});
// Writes top and the cells it references only.
void write_gds(const Library& lib, const Cell& top, const std::string& path,
               const GdsOptions& opt = {});

}  // namespace yabis::geom
