// SG13G2 design rules used by the generator, named as the kit's decks name them
// (rule "M1.b" is M1_b). Values in nm from sg13g2_tech_default.json / sg13g2_maximal.drc.
#pragma once
#include "geom/units.h"

namespace yabis::rule {
using geom::Coord;

// Activ
inline constexpr Coord Act_a = 150;   // width
inline constexpr Coord Act_b = 210;   // space
inline constexpr double Act_d_um2 = 0.122;  // area
// GatPoly
inline constexpr Coord Gat_a = 130;   // width = Lmin
inline constexpr Coord Gat_b = 180;   // space
inline constexpr Coord Gat_c = 180;   // end cap over Activ
inline constexpr Coord Gat_d = 70;    // GatPoly to Activ
inline constexpr double Gat_e_um2 = 0.09;
// Cont
inline constexpr Coord Cnt_a = 160;   // exact size
inline constexpr Coord Cnt_b = 180;   // space
inline constexpr Coord Cnt_c = 70;    // Activ enclosure
inline constexpr Coord Cnt_d = 70;    // GatPoly enclosure
inline constexpr Coord Cnt_e = 140;   // GatPoly contact to Activ
inline constexpr Coord Cnt_f = 110;   // Activ contact to gate
// Metal1
inline constexpr Coord M1_a = 160;
inline constexpr Coord M1_b = 180;
inline constexpr Coord M1_c1 = 50;    // end-cap enclosure of Cont (side: M1.c = 0)
inline constexpr double M1_d_um2 = 0.09;
// Via1 / Metal2
inline constexpr Coord V1_a = 190;    // exact size
inline constexpr Coord V1_b = 220;
inline constexpr Coord V1_c = 10;     // Metal1 side enclosure
inline constexpr Coord V1_c1 = 50;    // Metal1 end-cap enclosure
inline constexpr Coord M2_a = 200;
inline constexpr Coord M2_b = 210;
inline constexpr Coord M2_c = 5;      // Metal2 side enclosure of Via1
inline constexpr Coord M2_c1 = 50;    // Metal2 end-cap enclosure of Via1
inline constexpr double M2_d_um2 = 0.144;
// Via2 (kit Vn.*) and Metal3 (kit Mn.*, as Metal2)
inline constexpr Coord V2_a = 190;    // exact size
inline constexpr Coord V2_b = 220;
inline constexpr Coord V2_c = 5;      // Metal2 side enclosure of Via2
inline constexpr Coord V2_c1 = 50;    // Metal2 end-cap enclosure of Via2
inline constexpr Coord M3_a = 200;
inline constexpr Coord M3_b = 210;
inline constexpr Coord M3_c = 5;      // Metal3 side enclosure of Via2
inline constexpr Coord M3_c1 = 50;    // Metal3 end-cap enclosure of Via2
inline constexpr double M3_d_um2 = 0.144;
// pSD
inline constexpr Coord pSD_a = 310;
inline constexpr Coord pSD_b = 310;
inline constexpr Coord pSD_c = 180;   // encl of P+Activ in NWell
inline constexpr Coord pSD_c1 = 30;   // encl of P+Activ in PWell
inline constexpr Coord pSD_d = 180;   // space to N+Activ in PWell
inline constexpr Coord pSD_d1 = 30;   // space to N+Activ in NWell
inline constexpr Coord pSD_i = 300;   // PFET gate enclosure
inline constexpr Coord pSD_j = 300;   // space to NFET gate
// NWell
inline constexpr Coord NW_a = 620;
inline constexpr Coord NW_b = 620;
inline constexpr Coord NW_c = 310;    // encl of P+Activ
inline constexpr Coord NW_d = 310;    // space to N+Activ
inline constexpr Coord NW_e = 240;    // encl of N+Activ (ntap)
inline constexpr Coord NW_f = 240;    // space to P+Activ (ptap)
// Latch-up: every device within LU.a of a tie
inline constexpr Coord LU_a = 20000;

// Isolated p-well (nBuLay under an NWell ring)
inline constexpr Coord NBL_a = 1000;   // nBuLay width
inline constexpr Coord nmosi_b = 1240; // nBuLay enclosure of iso-PWell Activ
inline constexpr Coord nmosi_c = 390;  // NWell space to iso-PWell Activ
inline constexpr Coord nmosi_d = 620;  // NWell AND nBuLay ring width
// Metal2 wide-line space (width above 0.39 um)
inline constexpr Coord M2_e = 220;

}  // namespace yabis::rule
