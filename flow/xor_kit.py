#!/usr/bin/env python3
"""Fail if any of our cells equals a kit standard cell on Activ, GatPoly, Metal1.

For each of our cells (top cells, or --cells) and each kit cell, the merged,
flattened layers Activ 1/0, GatPoly 5/0, Metal1 8/0 are compared by XOR in
four orientations of ours (R0, MX, MY, R180), each moved so the lower-left of
its three-layer bounding box sits on the kit cell's. (An equal pair at the
origin has equal bounding boxes, so this alignment also covers it.)
Prefilter, which cannot hide an equal pair: equal layers have equal
bounding-box sizes and equal areas per layer.
"""
import argparse
import csv
import sys
import time
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import flowenv  # noqa: E402
import entry  # noqa: E402

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0)}
VARIANTS = {"R0": db.Trans.R0, "MX": db.Trans.M0, "MY": db.Trans.M90, "R180": db.Trans.R180}
KIT_GDS = flowenv.STDCELL / "gds" / "sg13g2_stdcell.gds"


def layers_of(ly, cell):
    regs = {}
    for name, (l, d) in LAYERS.items():
        li = ly.find_layer(l, d)
        regs[name] = (db.Region(cell.begin_shapes_rec(li)).merged()
                      if li is not None else db.Region())
    return regs


def signature(regs):
    """Bounding box of the three layers together, and per-layer areas."""
    box = db.Box()
    for r in regs.values():
        box += r.bbox()
    return box, tuple(regs[n].area() for n in LAYERS)


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--gds", required=True, help="our library GDS")
    ap.add_argument("--cells", default="", help="comma list; default: all top cells")
    ap.add_argument("--report", required=True, help="CSV path; JSON goes next to it")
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
        regs = layers_of(kit_ly, c)
        kit[c.name] = (regs, signature(regs))

    rows, equal, missing = [], [], []
    for name in names:
        cell = ours_ly.cell(name)
        if cell is None:
            missing.append(name)
            continue
        base = layers_of(ours_ly, cell)
        for vname, rot in VARIANTS.items():
            regs = {n: r.transformed(db.Trans(rot)) for n, r in base.items()}
            box, areas = signature(regs)
            for kname, (kregs, (kbox, kareas)) in kit.items():
                if (box.width(), box.height(), areas) != (kbox.width(), kbox.height(), kareas):
                    continue
                shift = db.Trans(kbox.p1 - box.p1)
                xor = {n: (regs[n].transformed(shift) ^ kregs[n]).area() for n in LAYERS}
                same = not any(xor.values())
                rows.append([name, kname, vname] + [xor[n] for n in LAYERS] + [int(same)])
                if same:
                    equal.append("%s(%s)=%s" % (name, vname, kname))

    report.parent.mkdir(parents=True, exist_ok=True)
    with open(report, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["ours", "kit", "variant"] + ["xor_area_%s_dbu2" % n for n in LAYERS]
                   + ["equal"])
        w.writerows(rows)
    result = {"gds": a.gds, "cells": names, "kit_cells": len(kit),
              "pairs_xored": len(rows), "equal": equal, "missing": missing,
              "seconds": round(time.time() - t0, 2)}
    flowenv.write_json(report.with_name("xor_result.json"), result)
    if missing or equal or not names:
        print("XOR vs kit: FAIL (%s)" % "; ".join(
            (["equal: " + ", ".join(equal)] if equal else []) +
            (["cells not found: " + ", ".join(missing)] if missing else []) +
            ([] if names else ["no cells"])))
        return 1
    print("XOR vs kit: %d cells, none equal to any of %d kit cells (%d pairs XORed)"
          % (len(names), len(kit), len(rows)))
    return 0


if __name__ == "__main__":
    entry.run(main)
