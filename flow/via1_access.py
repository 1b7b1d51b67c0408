#!/usr/bin/env python3
"""Check that every signal pin of the given cells takes a router's Via1 from above.

A pin is accessible when some Via1 position on the 5 nm grid has
- its Metal1 landing (Via1 0.19 plus V1.c 0.01 on the sides, V1.c1 0.05 on the ends:
  0.29 x 0.21, either orientation) wholly inside the pin's Metal1.pin shapes, so the
  router adds no Metal1 and the cell's own DRC already proves M1.b around it;
- its Metal2 landing (M2.c 0.005 sides, M2.c1 0.05 ends: 0.20 x 0.29, same orientation)
  at least M2.b 0.21 from the cell's own Metal2 (Euclidean, as the DRC deck measures);
- the Via1 itself at least V1.b 0.22 from the cell's own Via1.
Layers: Metal1.pin 8/2, Metal1.text 8/25, Via1 19/0, Metal2 10/0. Exit 1 if a pin has none.
"""
import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import entry  # noqa: E402

SUPPLIES = {"VDD", "VSS", "VNW", "VPW"}
V1_A, V1_B, V1_C, V1_C1 = 190, 220, 10, 50
M2_B, M2_C, M2_C1 = 210, 5, 50
GRID = 5


def landing(c, half):
    return db.Region(db.Box(c.x - half[0], c.y - half[1], c.x + half[0], c.y + half[1]))


def clear_of(box, shapes, space):
    """box keeps `space` (Euclidean, as the kit's DRC measures) from every shape."""
    return (box & shapes).is_empty() and box.separation_check(shapes, space).is_empty()


def has_access(pin, m2, v1, along_x):
    """Some Via1 centre on the grid for one orientation (landings long along x or y)."""
    h = V1_A // 2
    m1 = (h + V1_C1, h + V1_C) if along_x else (h + V1_C, h + V1_C1)
    m2h = (h + M2_C1, h + M2_C) if along_x else (h + M2_C, h + M2_C1)
    # Shrinking the pin by the landing's half sizes leaves the centres whose landing fits;
    # 1 nm (below the grid) less keeps an exact fit a sliver instead of a line of no area.
    inside = pin.sized(-m1[0] + 1, -m1[1] + 1, 2)
    for poly in inside.each():
        b = poly.bbox()
        for x in range(-(-b.left // GRID) * GRID, b.right + 1, GRID):
            for y in range(-(-b.bottom // GRID) * GRID, b.top + 1, GRID):
                c = db.Point(x, y)
                if not inside.interacting(db.Region(db.Box(x, y, x, y).enlarged(1, 1))).is_empty() \
                        and clear_of(landing(c, m2h), m2, M2_B) and clear_of(landing(c, (h, h)), v1, V1_B):
                    return True
    return False


def check_cell(ly, name):
    top = ly.cell(name)
    if top is None:
        return ["%s: not in the GDS" % name]
    reg = lambda l, d: db.Region(top.begin_shapes_rec(ly.layer(l, d))).merged()
    pins, m2, v1 = reg(8, 2), reg(10, 0), reg(19, 0)
    bad = []
    it = top.begin_shapes_rec(ly.layer(8, 25))
    seen = set()
    while not it.at_end():
        s = it.shape()
        if s.is_text() and s.text.string not in SUPPLIES | seen:
            at = it.trans() * s.text.trans.disp.to_p()
            pin = pins.interacting(db.Region(db.Box(at.x - 1, at.y - 1, at.x + 1, at.y + 1)))
            ok = any(has_access(pin, m2, v1, ax) for ax in (True, False))
            seen.add(s.text.string)
            print("%s/%s: %s" % (name, s.text.string, "Via1 access" if ok else "NO Via1 access"))
            if not ok:
                bad.append("%s/%s" % (name, s.text.string))
        it.next()
    if not seen:
        bad.append("%s: no signal pins" % name)
    return bad


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cells", required=True, nargs="+")
    a = ap.parse_args()
    entry.check(files=[("GDS", a.gds)], gds_cells=[(a.gds, a.cells)])
    ly = db.Layout()
    ly.read(a.gds)
    bad = [b for c in a.cells for b in check_cell(ly, c)]
    for b in bad:
        print("FAIL " + b)
    return 1 if bad else 0


if __name__ == "__main__":
    entry.run(main)
