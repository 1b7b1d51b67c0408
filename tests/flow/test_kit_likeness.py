#!/usr/bin/env python3
"""Unit test of the near-copy measures (flow/kit_likeness.py) and of xor_kit.py's gate on
them, on small made-up cells whose areas put each case exactly at the limit (1/10, which
passes) or one step past it (which fails), for each measure and kind of change:
  apart:     a shape added, a shape removed, a shape moved;
  uncovered: a shape of a kit cell with a transistor left out, ours holding much else.
Also: a near copy is found in each of the 8 orientations and moved off the origin; the area
bounds never exceed the measure they bound; a kit cell with no transistor is only compared
whole. Exit 0 when every assertion holds."""
import csv
import json
import random
import sys
from fractions import Fraction
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "flow"))
import flowenv  # noqa: E402
import kit_likeness as kl  # noqa: E402
import xor_kit  # noqa: E402

WORK = ROOT / "build" / "test_flow" / "kit_likeness"
failures = []

# Made-up cells, boxes in dbu by kit layer name. A transistor: GatPoly across Activ.
BASE = {"Activ": [(0, 0, 1000, 400)], "GatPoly": [(400, -200, 600, 600)],
        "Metal1": [(0, 800, 1000, 1140)]}                         # 400k + 160k + 340k = 900k
PIECE = (0, 1400, 500, 1600)                                      # Metal1, 100k = 900k / 9
FAR_LINE = (5000, 0, 5020, 20000)                                 # Metal1, 400k, covers nothing
PLATE = {"Metal1": [(0, 0, 900, 1000)]}                           # 900k, no transistor
ADDED = (2000, 0, 2200, 1000)                                     # 200k = 2 * 900k / 9
TWO = {"Metal1": [(0, 0, 900, 1000), (0, 2000, 1000, 2100)]}      # 900k + 100k


def check(ok, what):
    print("%s %s" % ("ok  " if ok else "FAIL", what))
    if not ok:
        failures.append(what)


def with_boxes(cell, extra=(), layer="Metal1"):
    out = {n: list(bs) for n, bs in cell.items()}
    out.setdefault(layer, []).extend(extra)
    return out


def write(path, cells):
    ly = db.Layout()
    ly.dbu = 0.001
    for name, layers in cells.items():
        c = ly.create_cell(name)
        for lname, boxes in layers.items():
            li = ly.layer(*kl.LAYERS[lname])
            for b in boxes:
                c.shapes(li).insert(db.Box(*b))
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path


def regions(layers):
    return {n: db.Region([db.Box(*b) for b in layers.get(n, [])]).merged() for n in kl.LAYERS}


def gate(name, ours, kit, want_near, measure, extra=()):
    """xor_kit.py on `ours` against a kit of the one cell `kit`: exit 1 (near) or 0. Returns
    the report's rows."""
    work = WORK / name
    write(work / "ours.gds", {"ours": ours})
    write(work / "kit.gds", {"kitcell": kit})
    rc, out = flowenv.run_python([ROOT / "flow" / "xor_kit.py", "--gds", work / "ours.gds",
                                  "--report", work / "xor.csv", "--kit-gds", work / "kit.gds",
                                  *extra])
    near = json.loads((work / "xor_result.json").read_text())["near"]
    ok = rc == (1 if want_near else 0) and (not want_near or any(n["measure"] == measure for n in near))
    check(ok, "%s: exit %d, near %s" % (name, rc, [(n["measure"], n["fraction"]) for n in near]))
    with open(work / "xor.csv") as f:
        return list(csv.DictReader(f))


def fraction(measure, ours, kit):
    hit = (kl.likeness if measure == "apart" else kl.containment)(regions(ours), regions(kit))
    return hit.fraction


def limits():
    # apart, a shape added: 200k / (900k + 900k + 200k) = 1/10 exactly; 1 dbu narrower: under
    at = with_boxes(PLATE, [ADDED])
    past = with_boxes(PLATE, [(ADDED[0], ADDED[1], ADDED[2] - 1, ADDED[3])])
    check(fraction("apart", at, PLATE) == Fraction(1, 10), "added at the limit measures 1/10")
    gate("apart-added-at-limit", at, PLATE, False, "apart")
    rows = gate("apart-added-at-limit-aligned", at, PLATE, False, "apart", ["--all-pairs"])
    check([(r["measure"], r["fraction"], r["near"]) for r in rows] == [("apart", "0.100000", "0")],
          "the same pair aligned (--all-pairs): 1/10 in the report, not near")
    gate("apart-added-past-limit", past, PLATE, True, "apart")
    # apart, a shape removed: ours is the plate, the kit the plate and ADDED (the same 1/10)
    gate("apart-removed-at-limit", PLATE, at, False, "apart")
    gate("apart-removed-past-limit", with_boxes(PLATE, [(ADDED[0], ADDED[1], ADDED[0] + 1, ADDED[3])]),
         at, True, "apart")
    # apart, a shape moved: the 1000 x 100 bar slid by d leaves 2 * 100 * d of XOR, of 2000k
    for d, near in ((1000, False), (999, True)):
        moved = {"Metal1": [TWO["Metal1"][0], (d, 2000, 1000 + d, 2100)]}
        gate("apart-moved-%d" % d, moved, TWO, near, "apart")
    # uncovered: the kit cell has a transistor and PIECE; ours leaves PIECE out (100k of
    # 1000k) and holds FAR_LINE, which keeps it apart (500k / 2300k)
    kit = with_boxes(BASE, [PIECE])
    at = with_boxes(BASE, [FAR_LINE])
    past = with_boxes(BASE, [FAR_LINE, (PIECE[0], PIECE[1], PIECE[2], PIECE[1] + 1)])
    check(fraction("uncovered", at, kit) == Fraction(1, 10), "uncovered at the limit measures 1/10")
    check(not xor_kit.is_near(fraction("apart", at, kit)), "uncovered at the limit: apart is far")
    gate("uncovered-at-limit", at, kit, False, "uncovered")
    gate("uncovered-past-limit", past, kit, True, "uncovered")


def orientations():
    # an asymmetric near copy: BASE with a bar at one side, then each orientation, moved
    kit = with_boxes(BASE, [PIECE])
    near_copy = with_boxes(kit, [(1000, 800, 1010, 1000)])
    for oname, rot in kl.ORIENTATIONS.items():
        t = db.Trans(rot, db.Vector(3711, -1234))
        turned = {n: r.transformed(t) for n, r in regions(near_copy).items()}
        hit = kl.likeness(turned, regions(kit))
        check(hit.fraction == Fraction(2000, 2 * 1000000 + 2000),
              "near copy in %s, moved, found at its XOR (%s, %s)" % (oname, hit.fraction, hit.orientation))


def bounds():
    rng = random.Random(44)
    for i in range(20):
        a, b = ({n: [(x, y, x + rng.randint(50, 900), y + rng.randint(50, 900))
                     for x, y in ((rng.randint(0, 3000), rng.randint(0, 3000)) for _ in range(4))]
                 for n in kl.LAYERS} for _ in range(2))
        ra, rb = regions(a), regions(b)
        ok = (kl.apart_bound(kl.areas(ra), kl.areas(rb)) <= kl.likeness(ra, rb).fraction and
              kl.uncovered_bound(kl.areas(ra), kl.areas(rb)) <= kl.containment(ra, rb).fraction)
        check(ok, "random pair %d: each area bound at most its measure" % i)


def no_transistor():
    # the kit's fill cells are rails: every row cell of ours covers them, so a kit cell with
    # no transistor is compared whole only
    big = with_boxes(PLATE, [(3000, 0, 9000, 1000)])
    check(not kl.has_transistor(regions(PLATE)) and kl.has_transistor(regions(BASE)),
          "a transistor is GatPoly over Activ")
    check(kl.containment(regions(big), regions(PLATE)).fraction == 0, "the plate lies inside big")
    gate("no-transistor-inside", big, PLATE, False, "apart")
    gate("transistor-inside", with_boxes(BASE, [(3000, 0, 9000, 1000)]), BASE, True, "uncovered")


def main():
    limits()
    orientations()
    bounds()
    no_transistor()
    print("%d failed" % len(failures))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
