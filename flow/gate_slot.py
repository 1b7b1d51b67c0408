#!/usr/bin/env python3
"""Slot-fit gate (flow/slot_check.py) at its limit: a structure copy grown to exactly one
slot wide (or deep), and to 5 nm more.

  gate_slot.py --structure S --side width|depth --over-nm 0|5 --expect pass|fail --work DIR

One Metal1 box is added to the top cell of a copy of build/gds/S.gds, from the bounding
box's lower-left corner, as long as the slot side plus --over-nm and 1 um across, so the
copy's bounding box is that long on `side` and unchanged on the other. The case is placed
when slot_check prints that size; past the limit it must fail on that side alone.
"""
import argparse
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import damage  # noqa: E402
import gate_cases  # noqa: E402
import slot_check  # noqa: E402

B = ROOT / "build"
ACROSS_UM = 1.0  # the box's other side: far below any structure's size


def grow(gds, side, length_dbu, out):
    """Copy of gds whose top cell's bounding box is length_dbu long on side ('width' or
    'depth'); -> (width, depth) of the copy in dbu."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cells()[0]
    bb = top.bbox()
    across = int(round(ACROSS_UM / ly.dbu))
    if side == "width":
        box = db.Box(bb.left, bb.bottom, bb.left + length_dbu, bb.bottom + across)
    else:
        box = db.Box(bb.left, bb.bottom, bb.left + across, bb.bottom + length_dbu)
    top.shapes(ly.layer(*damage.METAL1)).insert(box)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return top.bbox().width(), top.bbox().height()


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--structure", required=True)
    ap.add_argument("--side", required=True, choices=["width", "depth"])
    ap.add_argument("--over-nm", type=int, required=True)
    ap.add_argument("--expect", required=True, choices=["pass", "fail"])
    ap.add_argument("--work", required=True)
    a = ap.parse_args()
    limit_um = slot_check.PAD_PITCH_UM if a.side == "width" else slot_check.PAD_HEIGHT_UM
    good = B / "gds" / (a.structure + ".gds")
    _, w0, h0, dbu = slot_check.measure(good)
    length = int(round(limit_um / dbu)) + int(round(a.over_nm * 1e-3 / dbu))
    bad = Path(a.work) / ("%s_%s_%+dnm.gds" % (a.structure, a.side, a.over_nm))
    w, h = grow(good, a.side, length, bad)
    print("%s grown to %.3f x %.3f um (was %.3f x %.3f)" % (a.structure, w * dbu, h * dbu,
                                                           w0 * dbu, h0 * dbu))
    rc, out = gate_cases.run([HERE / "slot_check.py", "--gds", bad])
    m = re.search(r"^\S+\s+([\d.]+) x\s+([\d.]+) um", out, re.M)
    size = (w, h) if a.side == "width" else (h, w)
    other0 = h0 if a.side == "width" else w0
    printed = m and float(m.group(1 if a.side == "width" else 2)) == round(length * dbu, 3)
    placed = bool(printed) and size == (length, other0)
    reason = "DOES NOT FIT (%s over)" % a.side in out
    what = "%s %s %.3f um (slot %g um)" % (a.structure, a.side, length * dbu, limit_um)
    return gate_cases.verdict(what, a.expect, rc, placed, reason)


if __name__ == "__main__":
    sys.exit(main())
