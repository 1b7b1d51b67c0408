#!/usr/bin/env python3
"""Unit test of the near-copy plant (flow/near_copy_plant.py): each change lands where its
description says (read back from the written GDS), the case of issue 44 built from the kit
is the README's (XOR with sg13g2_inv_1: 2000 nm^2 of Metal1, nothing on Activ or GatPoly),
and bad tables and steps are refused. Exit 0 when every assertion holds."""
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "flow"))
import entry  # noqa: E402
import kit_likeness as kl  # noqa: E402
import near_copy_plant as ncp  # noqa: E402
import xor_kit  # noqa: E402

WORK = ROOT / "build" / "test_flow" / "near_copy_plant"
CASE = ROOT / "tests" / "fixtures" / "c-r2-xor-near-copy" / "copies.csv"
failures = []


def check(ok, what):
    print("%s %s" % ("ok  " if ok else "FAIL", what))
    if not ok:
        failures.append(what)


def refused(fn, what, pattern):
    try:
        fn()
    except (entry.Error, ValueError) as e:
        check(pattern in str(e), "%s refused (%s)" % (what, e))
        return
    check(False, "%s refused" % what)


def kit_gds():
    """Cell 'k': Metal1 rail 0..2000 x 0..300 (the largest), Metal1 pad 500..700 x 1000..1200,
    GatPoly 900..1030 x -100..1500 (the largest GatPoly), GatPoly 1500..1600 x 0..200."""
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("k")
    for name, box in (("Metal1", (0, 0, 2000, 300)), ("Metal1", (500, 1000, 700, 1200)),
                      ("GatPoly", (900, -100, 1030, 1500)), ("GatPoly", (1500, 0, 1600, 200))):
        c.shapes(ly.layer(*kl.LAYERS[name])).insert(db.Box(*box))
    path = WORK / "kit.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path


def boxes(gds, cell, layer):
    ly = db.Layout()
    ly.read(str(gds))
    li = ly.find_layer(*kl.LAYERS[layer])
    return sorted(tuple(b) for b in ((s.bbox().left, s.bbox().bottom, s.bbox().right, s.bbox().top)
                                     for s in ly.cell(cell).shapes(li).each()))


def built(changes):
    out = WORK / ("%s.gds" % (changes.replace(" ", "_").replace(";", "") or "exact"))
    ncp.build([{"name": "ours", "kit_cell": "k", "changes": changes}], kit_gds(), out)
    return out


def changes():
    rail, pad = (0, 0, 2000, 300), (500, 1000, 700, 1200)
    check(boxes(built(""), "ours", "Metal1") == [rail, pad], "an exact copy keeps every shape")
    check(boxes(built("rect 10 200"), "ours", "Metal1") == [rail, pad, (2000, 0, 2010, 200)],
          "rect: beside the largest Metal1 polygon's right edge, on its bottom")
    check(boxes(built("move GatPoly 5 -10"), "ours", "GatPoly") == [(905, -110, 1035, 1490), (1500, 0, 1600, 200)],
          "move: the largest GatPoly shape alone, by (5, -10) nm")
    check(boxes(built("shift 100 50"), "ours", "Metal1") == [(100, 50, 2100, 350), (600, 1050, 800, 1250)],
          "shift: the whole cell")
    check(boxes(built("mirror"), "ours", "Metal1") == [(-2000, 0, 0, 300), (-700, 1000, -500, 1200)],
          "mirror: about the y axis")
    check(boxes(built("rotate"), "ours", "Metal1") == [(-1200, 500, -1000, 700), (-300, 0, 0, 2000)],
          "rotate: by 90 degrees")
    check(boxes(built("mirror; rect 10 200"), "ours", "Metal1")[0] == (-2000, 0, 0, 300) and
          (0, 0, 10, 200) in boxes(built("mirror; rect 10 200"), "ours", "Metal1"),
          "steps apply in their order")


def the_case():
    kit = xor_kit.KIT_GDS
    out = WORK / "case.gds"
    rows = ncp.select(CASE, ["yb_near_inv", "yb_exact_nand2"])
    ncp.build(rows, kit, out)
    ly, kly = db.Layout(), db.Layout()
    ly.read(str(out))
    kly.read(str(kit))
    for name, kname, want in (("yb_near_inv", "sg13g2_inv_1", {"Activ": 0, "GatPoly": 0, "Metal1": 2000}),
                              ("yb_exact_nand2", "sg13g2_nand2_1", {"Activ": 0, "GatPoly": 0, "Metal1": 0})):
        xor = kl.apart(kl.layers_of(ly, ly.cell(name)), kl.layers_of(kly, kly.cell(kname)), (0, 0))
        check(xor == want, "%s XOR %s in place: %s nm^2 (the README: %s)" % (name, kname, xor, want))


def refusals():
    refused(lambda: ncp.parse_changes("grow 5"), "an unknown step", "none of")
    refused(lambda: ncp.parse_changes("rect 10"), "a step short of values", "takes 2 values")
    refused(lambda: ncp.parse_changes("move Metal2 5 0"), "a layer not compared", "layer Metal2")
    refused(lambda: ncp.parse_changes("shift a 0"), "a value not a number", "not a number")
    table = WORK / "bad.csv"
    table.write_text("name,kit_cell,changes\nyb_a,k,\nyb_a,k,mirror\n")
    refused(lambda: ncp.select(table, []), "a row named twice", "rows named twice")
    table.write_text("name,kit_cell,changes\nyb_a,k,\n")
    refused(lambda: ncp.select(table, ["yb_b"]), "an unknown row", "no row named yb_b")
    table.write_text("name,kit,changes\nyb_a,k,\n")
    refused(lambda: ncp.select(table, []), "a wrong header", "columns")
    refused(lambda: ncp.build([{"name": "o", "kit_cell": "nokit_cell", "changes": ""}], kit_gds(),
                              WORK / "x.gds"), "an unknown kit cell", "kit cell nokit_cell")
    refused(lambda: ncp.build([{"name": "o", "kit_cell": "k", "changes": "move Activ 5 0"}], kit_gds(),
                              WORK / "x.gds"), "a move on an empty layer", "has no Activ")


def main():
    changes()
    the_case()
    refusals()
    print("%d failed" % len(failures))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
