#!/usr/bin/env python3
"""Unit test of the abutment-edge plant (flow/abutment_edge_plant.py, damage.add_box_to_cell):
the box goes into the named cell, so that every placement carries it in its own orientation
(read back flat from the written file), and a box outside the cell's prBoundary, a cell
without one, an unknown cell or a bad row of the plants table are refused.
Exit 0 when every assertion holds."""
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "flow"))
import abutment_edge_plant  # noqa: E402
import damage  # noqa: E402

WORK = ROOT / "build" / "test_flow" / "abutment_edge_plant"
WIDTH, HEIGHT = 1920, 3780  # nm: a 4-site row cell
failures = []


def check(ok, what):
    print("%s %s" % ("ok  " if ok else "FAIL", what))
    if not ok:
        failures.append(what)


def raises(fn, what, pattern):
    try:
        fn()
    except (ValueError, abutment_edge_plant.entry.Error) as e:
        check(pattern in str(e), "%s refused (%s)" % (what, e))
        return
    check(False, "%s refused" % what)


def array_gds(path):
    """Top 'arr': cell 'c' as drawn at x = 0 and mirrored (MY) beside it, right edge to right
    edge; cell 'bare' without a prBoundary."""
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("c")
    c.shapes(ly.layer(*damage.PR_BOUNDARY)).insert(db.Box(0, 0, WIDTH, HEIGHT))
    ly.create_cell("bare").shapes(ly.layer(*damage.METAL1)).insert(db.Box(0, 0, 100, 100))
    top = ly.create_cell("arr")
    top.insert(db.CellInstArray(c.cell_index(), db.Trans(0, False, 0, 0)))
    top.insert(db.CellInstArray(c.cell_index(), db.Trans(db.Trans.M90, 2 * WIDTH, 0)))
    ly.write(str(path))


def flat_metal1(path):
    ly = db.Layout()
    ly.read(str(path))
    return sorted(str(p.bbox()) for p in
                  db.Region(ly.cell("arr").begin_shapes_rec(ly.layer(*damage.METAL1))).each())


def write_plants(path, rows):
    path.write_text(",".join(abutment_edge_plant.COLUMNS) + "\n" + "".join(r + "\n" for r in rows))


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    gds, out = WORK / "arr.gds", WORK / "planted.gds"
    array_gds(gds)
    # 0.08 um inside the right edge: the two copies meet 0.16 um apart across x = 3.84 um
    damage.add_box_to_cell(gds, "c", damage.METAL1, (1.34, 2.52, 1.84, 2.84), out)
    check(flat_metal1(out) == ["(1340,2520;1840,2840)", "(2000,2520;2500,2840)"],
          "the box in both placements, the mirrored one at 2000-2500 nm: %s" % flat_metal1(out))
    raises(lambda: damage.add_box_to_cell(gds, "c", damage.METAL1, (1.34, 2.52, 1.93, 2.84), out),
           "a box 10 nm past the right edge", "not inside the prBoundary")
    raises(lambda: damage.add_box_to_cell(gds, "c", damage.METAL1, (-0.01, 2.52, 0.5, 2.84), out),
           "a box 10 nm past the left edge", "not inside the prBoundary")
    check(damage.add_box_to_cell(gds, "c", damage.METAL1, (0.0, 0.0, 1.92, 3.78), out) != "",
          "a box on the prBoundary itself is inside")
    raises(lambda: damage.add_box_to_cell(gds, "bare", damage.METAL1, (0, 0, 0.05, 0.05), out),
           "a cell without a prBoundary", "has no prBoundary")
    raises(lambda: damage.add_box_to_cell(gds, "nosuch", damage.METAL1, (0, 0, 0.05, 0.05), out),
           "an unknown cell", "not in")

    plants = WORK / "plants.csv"
    write_plants(plants, ["ok,c,Metal1,1.34,2.52,1.84,2.84,M1.b", "dup,c,Metal1,0,0,1,1,M1.b",
                          "dup,c,Metal1,0,0,1,1,M1.b", "poly,c,GatPoly,0,0,1,1,Gat.a",
                          "flat,c,Metal1,0,1,1,1,M1.b", "word,c,Metal1,0,x,1,1,M1.b"])
    row, box = abutment_edge_plant.plant_row(plants, "ok")
    check(row["cell"] == "c" and box == (1.34, 2.52, 1.84, 2.84) and row["rule"] == "M1.b",
          "a good row read: %s %s" % (row["cell"], box))
    for name, pattern in (("dup", "2 rows named dup"), ("nosuch", "0 rows named nosuch"),
                          ("poly", "layer GatPoly is none of"), ("flat", "has no area"),
                          ("word", "could not convert")):
        raises(lambda: abutment_edge_plant.plant_row(plants, name), "row %s" % name, pattern)
    print("%d failed" % len(failures))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
