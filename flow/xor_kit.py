#!/usr/bin/env python3
"""Fail if any of our cells is a kit standard cell or a near copy of one, on Activ, GatPoly
and Metal1.

For each of our cells (top cells, or --cells) and each kit cell, two measures, each the least
over a set of alignments (kit_likeness.py: 8 orientations, shifts from the boxes' corners and
centres and from the polygons' centres):
  apart      the XOR, as a fraction of the two cells' summed area on the three layers;
  uncovered  the kit cell's area that ours does not cover, as a fraction of the kit cell's
             (kit cells with a transistor only): a kit cell whole inside a larger cell.
A pair under NEAR_COPY on either is a near copy. Issue 44: an equal-or-nothing test let a kit
cell with one 10 x 200 nm Metal1 rectangle added through; that copy is 0.018 % apart.

Only pairs whose per-layer area differences alone stay under NEAR_COPY are aligned (those
differences bound each measure from below in any alignment, so this hides no near pair). The
CSV has one row per pair and measure aligned; the JSON names each cell's nearest aligned kit
cell by measure.
"""
import argparse
import csv
import sys
import time
from fractions import Fraction
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import flowenv  # noqa: E402
import entry  # noqa: E402
import kit_likeness as kl  # noqa: E402

# About a third of the nearest landed pair (apart 0.311, uncovered 0.364, every pair aligned).
NEAR_COPY = Fraction(1, 10)
KIT_GDS = flowenv.STDCELL / "gds" / "sg13g2_stdcell.gds"


def is_near(fraction):
    """The gate: at NEAR_COPY exactly a pair passes."""
    return fraction < NEAR_COPY


def describe(near):
    name, kname, measure, hit = near
    return "%s(%s)~%s %s %.4f%%" % (name, hit.orientation, kname, measure, 100 * hit.fraction)


def nearest_each(near):
    """The nearest pair of each cell that has one, in the cells' order."""
    best = {}
    for n in near:
        if n[0] not in best or n[3].fraction < best[n[0]][3].fraction:
            best[n[0]] = n
    return list(best.values())


def measures(regs, mine, kregs, kareas, gated):
    """(measure, its lower bound, the nearest alignment on demand) for one pair. A kit cell
    with no transistor (fill, antenna diode) is only compared whole: every row cell of ours
    holds its rails."""
    yield ("apart", kl.apart_bound(mine, kareas), lambda: kl.likeness(regs, kregs, mine, kareas))
    if gated:
        yield ("uncovered", kl.uncovered_bound(mine, kareas),
               lambda: kl.containment(regs, kregs, kareas))


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--gds", required=True, help="our library GDS")
    ap.add_argument("--cells", default="", help="comma list; default: all top cells")
    ap.add_argument("--report", required=True, help="CSV path; JSON goes next to it")
    ap.add_argument("--all-pairs", action="store_true",
                    help="align every pair, not only those the area bounds leave near (the "
                         "nearest landed pair for the README: minutes, not seconds)")
    ap.add_argument("--kit-gds", default=str(KIT_GDS), help=argparse.SUPPRESS)
    a = ap.parse_args()
    report = Path(a.report)
    entry.check(kit=True, files=[("GDS", a.gds), ("kit GDS", a.kit_gds)],
                outputs=[report, report.with_name("xor_result.json")],
                gds_cells=[(a.gds, [c for c in a.cells.split(",") if c])])
    t0 = time.time()

    ours_ly = db.Layout()
    ours_ly.read(a.gds)
    names = [c for c in a.cells.split(",") if c] or [c.name for c in ours_ly.top_cells()]
    kit_ly = db.Layout()
    kit_ly.read(a.kit_gds)
    if abs(kit_ly.dbu - ours_ly.dbu) > 1e-12:
        print("XOR: FAIL (dbu differs: ours %g, kit %g)" % (ours_ly.dbu, kit_ly.dbu))
        return 1
    kit = {}
    for c in kit_ly.each_cell():
        regs = kl.layers_of(kit_ly, c)
        kit[c.name] = (regs, kl.areas(regs), kl.has_transistor(regs))

    rows, near, missing, nearest = [], [], [], {}
    for name in names:
        cell = ours_ly.cell(name)
        if cell is None:
            missing.append(name)
            continue
        regs = kl.layers_of(ours_ly, cell)
        mine = kl.areas(regs)
        for kname, (kregs, kareas, gated) in kit.items():
            for measure, bound, nearest_of in measures(regs, mine, kregs, kareas, gated):
                if bound is None or not (a.all_pairs or is_near(bound)):
                    continue
                hit = nearest_of()
                rows.append([name, kname, measure, hit.orientation, *hit.shift,
                             *[hit.area[n] for n in kl.LAYERS], "%.6f" % hit.fraction,
                             int(is_near(hit.fraction))])
                if (name, measure) not in nearest or hit.fraction < nearest[name, measure][1]:
                    nearest[name, measure] = (kname, hit.fraction)
                if is_near(hit.fraction):
                    near.append((name, kname, measure, hit))

    report.parent.mkdir(parents=True, exist_ok=True)
    with open(report, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["ours", "kit", "measure", "orientation", "dx_dbu", "dy_dbu"]
                   + ["area_%s_dbu2" % n for n in kl.LAYERS] + ["fraction", "near"])
        w.writerows(rows)
    result = {"gds": a.gds, "cells": names, "kit_cells": len(kit), "near_copy_below": str(NEAR_COPY),
              "pairs_aligned": len(rows), "near": [{"ours": o, "kit": k, "measure": m, "orientation": h.orientation,
                        "fraction": float(h.fraction)} for o, k, m, h in near], "missing": missing,
              "nearest_aligned": {"%s %s" % nm: [k, float(f)] for nm, (k, f) in nearest.items()},
              "seconds": round(time.time() - t0, 2)}
    flowenv.write_json(report.with_name("xor_result.json"), result)
    if missing or near or not names:
        print("XOR vs kit: FAIL (%s)" % "; ".join(
            (["near copy: " + ", ".join(describe(n) for n in nearest_each(near))] if near else []) +
            (["cells not found: " + ", ".join(missing)] if missing else []) +
            ([] if names else ["no cells"])))
        return 1
    print("XOR vs kit: %d cells, none within %s of any of %d kit cells (%d pairs and measures aligned)"
          % (len(names), NEAR_COPY, len(kit), len(rows)))
    return 0


if __name__ == "__main__":
    entry.run(main)
