// Builder for logic cells drawn on a track grid: segments of shared gate columns over the
// NMOS and PMOS rows, contacts placed on horizontal Metal1 tracks, wires between grid points.
// A cell file then reads as its Euler path (the gate order) plus its wiring.
#pragma once
#include <string>
#include <vector>

#include "geom/cell.h"
#include "geom/library.h"

namespace yabis::cells {
using geom::Cell;
using geom::Coord;
using geom::Point;
using geom::Rect;

enum class Side { N, P };

// One Activ island pair: gate inputs left to right; for each diffusion column (gates + 1)
// whether it is contacted ("" = shared diffusion between series gates on both rows).
struct Segment {
  std::vector<std::string> gates;
  std::vector<bool> contacted;
  // Per gate: true = the NMOS and PMOS stripes stay apart (different signals, e.g. a
  // transmission gate's clock and its complement). Empty = all joined.
  std::vector<bool> split = {};
};

enum class Stripe { Both, N, P };

// An input bar next to a blocker (the output column) widens away from it to the Via1 landing
// width (V1.a + 2 V1.c): a router's Via1 centred on the bar then keeps M1.b to the blocker.
enum class Widen { None, Left, Right };

// An input bar whose neighbours' centres lie under two Metal2 pitches away reaches up to the
// next channel track: the router's Via1s on the three bars of a nand3 then find different
// heights at every place against the tracks, where bars of one height left two Metal2
// landings closer than M2.b at some places (issue 41).
enum class Reach { Track, NextTrack };

class GateBuilder {
 public:
  // extra_sites widens the cell beyond its Activ (room for pins and wiring).
  GateBuilder(geom::Library& lib, const std::string& name, std::vector<Segment> segments,
              int extra_sites = 0);

  Cell& cell() { return cell_; }
  // x of a diffusion column's contacts / of a gate's centre.
  Coord col_x(int seg, int col) const;
  Coord gate_x(int seg, int gate) const;
  // y of track t: 0,1 over the NMOS, 2..5 in the channel (3, 4 hold poly contacts),
  // 6,7,8 over the PMOS.
  static Coord track(int t);

  // A diffusion contact of column (seg, col) on track t (t in 0..1 for N, 6..8 for P).
  void contact(int seg, int col, int t);
  // A poly contact for gate (seg, g) on channel track t (3 or 4), shifted by dx so that
  // pads of closely spaced gates keep Gat.b.
  // For a split gate, `which` says which stripe the pad connects (poly runs from that
  // stripe's end to the pad).
  void poly_contact(int seg, int g, int t, Coord dx = 0, Stripe which = Stripe::Both);
  // The same at any height y (Cnt.e from both Activ rows is the caller's to keep).
  void poly_contact_y(int seg, int g, Coord y, Coord dx = 0, Stripe which = Stripe::Both);
  // Poly contact whose Metal1 is capped along x (M1.c1): 0.16 tall, so a wire on the next
  // channel track keeps M1.b. Returns the Metal1.
  Rect flat_poly_contact(int seg, int g, int t, Coord dx = 0);
  // Poly bar (contact-pad tall) joining gates g0..g1 at height y: one input, many fingers.
  void poly_bar(int seg, int g0, int g1, Coord y);
  // Metal1 wire (M1.a wide) through the points, Manhattan.
  void wire(std::vector<Point> pts);
  // Strap a column's contact on track t to its rail (VSS for N tracks, VDD for P tracks).
  void to_rail(int seg, int col, int t);
  // Pin: Metal1 rectangle that is also the pin shape, with its text.
  void pin(const std::string& name, const Rect& r);
  // Poly contact plus its Metal1 pin bar (M1.a x 0.6 um) named `name`; returns the bar.
  Rect input_pin(const std::string& name, int seg, int g, int t, Coord dx = 0,
                 Stripe which = Stripe::Both, Widen widen = Widen::None,
                 Reach reach = Reach::Track);
  // Via1 at p (M1 landing with V1.c/V1.c1) and Metal2 wires (M2.a wide) for nets that must
  // cross Metal1 wiring inside a cell.
  void via1(Point p);
  void wire2(std::vector<Point> pts);
  // Vertical Metal1 bar at x from track t0 to t1 that is also pin `name`.
  Rect column_pin(const std::string& name, Coord x, int t0, int t1);
  Coord width() const { return width_; }

 private:
  Cell& cell_;
  std::vector<Segment> segs_;
  std::vector<std::vector<Coord>> col_x_, gate_x_;
  Coord width_ = 0;
};

// Grid point helpers: (column or gate x, track y).
inline Point at(Coord x, int t) { return Point{x, GateBuilder::track(t)}; }

}  // namespace yabis::cells
