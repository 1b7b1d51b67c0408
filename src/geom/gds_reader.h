// GDSII stream reader: enough to read back what gds_writer writes (round-trip tests), and
// plain hierarchical files of boundaries, texts and references.
#pragma once

#include <memory>
#include <string>

#include "geom/library.h"

namespace yabis::geom {

// Reads BOUNDARY, TEXT (layer/texttype, position, string), SREF and AREF with STRANS
// reflection, ANGLE in multiples of 90 and MAG 1. Ignores properties, ELFLAGS, PLEX,
// PRESENTATION and library-level extras. Throws std::runtime_error on malformed input and
// on what the model cannot hold: PATH/BOX/NODE elements, a DBU other than 1 nm, other
// angles or magnifications, absolute STRANS flags, skewed arrays, unknown cell names.
std::unique_ptr<Library> read_gds(const std::string& path);

}  // namespace yabis::geom
