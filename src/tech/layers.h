// SG13G2 drawing layers by their kit names (GDS layer/datatype from the kit's sg13g2.lyp).
#pragma once
#include "geom/layer.h"

namespace yabis::tech {
using geom::Layer;

inline constexpr Layer Activ{1, 0};
inline constexpr Layer GatPoly{5, 0};
inline constexpr Layer Cont{6, 0};
inline constexpr Layer nSD{7, 0};
inline constexpr Layer Metal1{8, 0};
inline constexpr Layer Metal1_pin{8, 2};
inline constexpr Layer Metal1_text{8, 25};  // LVS reads pin names here
inline constexpr Layer Metal2{10, 0};
inline constexpr Layer Metal2_pin{10, 2};
inline constexpr Layer Metal2_text{10, 25};
inline constexpr Layer Via2{29, 0};
inline constexpr Layer Metal3{30, 0};
inline constexpr Layer pSD{14, 0};
inline constexpr Layer Via1{19, 0};
inline constexpr Layer NWell{31, 0};
inline constexpr Layer NWell_pin{31, 2};
inline constexpr Layer NWell_text{31, 25};  // names the NWell net in LVS (nwell_text)
inline constexpr Layer nBuLay{32, 0};
inline constexpr Layer prBoundary{189, 4};

}  // namespace yabis::tech
