#!/usr/bin/env python3
"""An abutment-edge fault, planted: a shape added to one row cell near its own edge, clean in
its context (tap | cell | tap) but too close to a neighbour's edge in some orientation. The
damaged cell replaces the landed one in an abutment array (every placement of it carries the
shape), and the kit's DRC of that array must name the rule (exit 0 = caught, 1 = missed).

  abutment_edge_plant.py --plants tests/fixtures/c-r2-mixed-abutment/plants.csv
      --name right-right --gds build/gds/abutment_array_opposed.gds
      --top abutment_array_opposed --work build/planted/abutment_edge/right-right

plants.csv: name,cell,layer,x0_um,y0_um,x1_um,y1_um,rule (the cell's own coordinates, the
kit's layer and rule names).
"""
import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "char" / "indep"))
import case_csv  # noqa: E402
import damage  # noqa: E402
import entry  # noqa: E402
import flowenv  # noqa: E402

COLUMNS = ("name", "cell", "layer", "x0_um", "y0_um", "x1_um", "y1_um", "rule")


def plant_row(path, name):
    """The row called `name`, its box as floats and its layer as the kit's (layer, datatype)."""
    rows = [r for r in case_csv.read(path, COLUMNS) if r["name"] == name]
    if len(rows) != 1:
        raise entry.Error("%s: %d rows named %s (one wanted)" % (path, len(rows), name))
    row = rows[0]
    if row["layer"] not in damage.BY_NAME:
        raise entry.Error("%s: layer %s is none of %s" % (path, row["layer"], sorted(damage.BY_NAME)))
    try:
        box = tuple(float(row[k]) for k in ("x0_um", "y0_um", "x1_um", "y1_um"))
    except ValueError as e:
        raise entry.Error("%s: row %s: %s" % (path, name, e))
    if not (box[0] < box[2] and box[1] < box[3]):
        raise entry.Error("%s: row %s: box %s has no area" % (path, name, box))
    return row, box


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawTextHelpFormatter)
    ap.add_argument("--plants", required=True)
    ap.add_argument("--name", required=True)
    ap.add_argument("--gds", required=True, help="the abutment array")
    ap.add_argument("--top", required=True)
    ap.add_argument("--work", required=True)
    a = ap.parse_args()
    entry.check(kit=True, files=[("plants", a.plants), ("GDS", a.gds)], outputs=[a.work],
                gds_cells=[(a.gds, [a.top])])
    row, box = plant_row(a.plants, a.name)
    entry.check(gds_cells=[(a.gds, [row["cell"]])])
    work = flowenv.fresh_dir(a.work)
    bad = work / (a.top + ".gds")
    print(damage.add_box_to_cell(a.gds, row["cell"], damage.BY_NAME[row["layer"]], box, bad))
    rc, out = flowenv.run_python([HERE / "drc.py", "--gds", bad, "--top", a.top,
                                  "--run-dir", work / "drc"])
    ok = entry.found_fault(rc) and ("%s:" % row["rule"]) in out
    print("%s: %s %s near its edge, %s in %s" % ("CAUGHT" if ok else "MISSED", row["cell"],
                                                row["layer"], row["rule"], a.top))
    return 0 if ok else 1


if __name__ == "__main__":
    entry.run(main)
