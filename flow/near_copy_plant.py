#!/usr/bin/env python3
"""Near copies of kit cells, planted: each row of a table copies a kit cell whole (every
layer) under our name and changes it a little; the GDS of the rows goes to xor_kit.py, which
must fail and name every one of them beside the kit cell it was copied from (exit 0 = all
caught, 1 = one or more missed).

  near_copy_plant.py --copies tests/fixtures/c-r2-xor-near-copy/copies.csv
      --cells yb_near_inv,yb_exact_nand2 --work build/planted/xor_near_copy/with-control

copies.csv: name,kit_cell,changes. `changes` is empty (an exact copy) or steps separated by
';', applied in order, lengths in nm:
  rect W H        a Metal1 rectangle W x H, its left edge on the right edge of the bounding box
                  of the largest merged Metal1 polygon, its bottom on that box's bottom (the
                  case of issue 44)
  move LAYER DX DY   the largest shape on LAYER (Activ, GatPoly, Metal1) moved by (DX, DY)
  shift DX DY     the whole cell moved
  mirror          the whole cell mirrored about the y axis (MY)
  rotate          the whole cell turned by 90 degrees
"""
import argparse
import json
import sys
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "char" / "indep"))
import case_csv  # noqa: E402
import entry  # noqa: E402
import flowenv  # noqa: E402
import kit_likeness as kl  # noqa: E402
import xor_kit  # noqa: E402

COLUMNS = ("name", "kit_cell", "changes")
ARGS = {"rect": 2, "move": 3, "shift": 2, "mirror": 0, "rotate": 0}


def parse_changes(text):
    """[(verb, args)] from a `changes` field; a bad step raises entry.Error."""
    steps = []
    for part in (p.strip() for p in text.split(";")):
        if not part:
            continue
        verb, *args = part.split()
        if verb not in ARGS:
            raise entry.Error("change %r: %s is none of %s" % (part, verb, sorted(ARGS)))
        if len(args) != ARGS[verb]:
            raise entry.Error("change %r: %s takes %d values" % (part, verb, ARGS[verb]))
        layer = []
        if verb == "move":
            layer, args = [args[0]], args[1:]
            if layer[0] not in kl.LAYERS:
                raise entry.Error("change %r: layer %s is none of %s" % (part, layer[0], list(kl.LAYERS)))
        try:
            steps.append((verb, layer + [float(v) for v in args]))
        except ValueError:
            raise entry.Error("change %r: not a number" % part)
    return steps


def _dbu(ly, nm):
    return int(round(nm / 1000.0 / ly.dbu))


def _whole(cell, trans):
    for li in cell.layout().layer_indexes():
        cell.shapes(li).transform(trans)


def _largest(shapes):
    """The shape of largest area (ties: the lowest, then leftmost box), or None."""
    best = None
    for s in shapes.each():
        p = s.polygon
        if p is None:
            continue
        key = (p.area(), -p.bbox().bottom, -p.bbox().left)
        if best is None or key > best[0]:
            best = (key, s)
    return best[1] if best else None


def apply_change(cell, verb, args):
    ly = cell.layout()
    if verb == "rect":
        li = ly.layer(*kl.LAYERS["Metal1"])
        polys = list(db.Region(cell.shapes(li)).merged().each())
        if not polys:
            raise entry.Error("rect: %s has no Metal1" % cell.name)
        box = max(polys, key=lambda p: (p.area(), -p.bbox().bottom, -p.bbox().left)).bbox()
        w, h = _dbu(ly, args[0]), _dbu(ly, args[1])
        cell.shapes(li).insert(db.Box(box.right, box.bottom, box.right + w, box.bottom + h))
    elif verb == "move":
        shape = _largest(cell.shapes(ly.layer(*kl.LAYERS[args[0]])))
        if shape is None:
            raise entry.Error("move: %s has no %s" % (cell.name, args[0]))
        shape.transform(db.Trans(db.Vector(_dbu(ly, args[1]), _dbu(ly, args[2]))))
    elif verb == "shift":
        _whole(cell, db.Trans(db.Vector(_dbu(ly, args[0]), _dbu(ly, args[1]))))
    elif verb == "mirror":
        _whole(cell, db.Trans(db.Trans.M90))
    elif verb == "rotate":
        _whole(cell, db.Trans(db.Trans.R90))


def build(rows, kit_gds, out):
    """One GDS holding each row's copy, flat, as a top cell."""
    kit = db.Layout()
    kit.read(str(kit_gds))
    ly = db.Layout()
    ly.dbu = kit.dbu
    for row in rows:
        src = kit.cell(row["kit_cell"])
        if src is None:
            raise entry.Error("kit cell %s not in %s" % (row["kit_cell"], kit_gds))
        cell = ly.create_cell(row["name"])
        cell.copy_tree(src)
        cell.flatten(-1, True)
        for verb, args in parse_changes(row["changes"]):
            apply_change(cell, verb, args)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))


def select(path, cells):
    rows = case_csv.read(path, COLUMNS)
    names = [r["name"] for r in rows]
    dup = sorted({n for n in names if names.count(n) > 1})
    if dup:
        raise entry.Error("%s: rows named twice: %s" % (path, ", ".join(dup)))
    for r in rows:
        r["changes"] = r["changes"] or ""
        parse_changes(r["changes"])  # a bad row is refused before anything is written
    if not cells:
        return rows
    unknown = [c for c in cells if c not in names]
    if unknown:
        raise entry.Error("%s: no row named %s" % (path, ", ".join(unknown)))
    return [r for r in rows if r["name"] in cells]


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawTextHelpFormatter)
    ap.add_argument("--copies", required=True, help="name,kit_cell,changes table")
    ap.add_argument("--cells", default="", help="comma list of rows; default: every row")
    ap.add_argument("--work", required=True, help="run folder (GDS, xor_kit's report)")
    ap.add_argument("--kit-gds", default=str(xor_kit.KIT_GDS), help=argparse.SUPPRESS)
    a = ap.parse_args()
    work = Path(a.work)
    entry.check(kit=True, files=[("copies table", a.copies), ("kit GDS", a.kit_gds)],
                outputs=[work])
    rows = select(a.copies, [c for c in a.cells.split(",") if c])
    gds = work / "near_copies.gds"
    build(rows, a.kit_gds, gds)
    names = [r["name"] for r in rows]
    rc, out = flowenv.run_python([HERE / "xor_kit.py", "--gds", gds, "--cells", ",".join(names),
                                  "--report", work / "xor.csv", "--kit-gds", a.kit_gds])
    if not entry.found_fault(rc):
        print("MISSED: xor_kit.py exited %d on %s" % (rc, ", ".join(names)))
        return 1
    near = json.loads((work / "xor_result.json").read_text())["near"]
    named = {(n["ours"], n["kit"]) for n in near}
    missed = [r["name"] for r in rows if (r["name"], r["kit_cell"]) not in named]
    for r in rows:
        print("%s: %s (%s, %s)" % ("MISSED" if r["name"] in missed else "CAUGHT", r["name"],
                                   r["kit_cell"], r["changes"] or "exact copy"))
    return 1 if missed else 0


if __name__ == "__main__":
    entry.run(main)
