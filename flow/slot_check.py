#!/usr/bin/env python3
"""Each structure must fit one pad-pitch slot of the chip plan (ARCHITECTURE.md): at most
one pad pitch wide and one pad height (180 um) deep. The chip plan does not fix the pitch
yet; the sg13g2_io pads are 80 um wide, so 80 um is the smallest pitch there can be and
the bound used here until the plan sets one (--pitch-um).

  slot_check.py --gds A.gds [--gds B.gds ...] [--csv OUT]

The top cell of each GDS is measured: its bounding box over every layer, compared with the
slot in database units (a box exactly one slot wide or deep fits; one unit more does not).
Exit 1 when one structure does not fit (or a file holds no single top cell).
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import entry  # noqa: E402

PAD_PITCH_UM = 80.0   # sg13g2_io pad width: the narrowest possible pitch
PAD_HEIGHT_UM = 180.0  # sg13g2_io pad height


def measure(gds):
    """-> (top cell name, width, depth in database units, database unit in um)."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    tops = list(ly.top_cells())
    if len(tops) != 1:
        raise ValueError("%s: %d top cells" % (gds, len(tops)))
    b = tops[0].bbox()
    return tops[0].name, b.width(), b.height(), ly.dbu


def over(w, h, dbu, pitch_um, depth_um):
    """The sides (width, depth) that exceed the slot; integers, so the limit itself fits
    (a float width such as 79.9 - (-0.1) may not equal 80.0)."""
    sides = []
    if w > int(round(pitch_um / dbu)):
        sides.append("width")
    if h > int(round(depth_um / dbu)):
        sides.append("depth")
    return sides


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawTextHelpFormatter)
    ap.add_argument("--gds", action="append", required=True)
    ap.add_argument("--pitch-um", type=float, default=PAD_PITCH_UM)
    ap.add_argument("--depth-um", type=float, default=PAD_HEIGHT_UM)
    ap.add_argument("--csv")
    a = ap.parse_args()
    entry.check(files=[("GDS", g) for g in a.gds], outputs=[a.csv])
    rows, bad = [], 0
    for g in a.gds:
        try:
            name, w_db, h_db, dbu = measure(g)
        except ValueError as e:
            print("slot: FAIL (%s)" % e)
            return 1
        sides = over(w_db, h_db, dbu, a.pitch_um, a.depth_um)
        fits = not sides
        w, h = w_db * dbu, h_db * dbu
        bad += not fits
        rows.append((name, w, h, fits))
        print("%-18s %8.3f x %8.3f um  slot %.0f x %.0f um: %s"
              % (name, w, h, a.pitch_um, a.depth_um,
                 "fits" if fits else "DOES NOT FIT (%s over)" % " and ".join(sides)))
    if a.csv:
        Path(a.csv).parent.mkdir(parents=True, exist_ok=True)
        with open(a.csv, "w") as f:
            f.write("structure,width_um,height_um,slot_width_um,slot_height_um,fits\n")
            for name, w, h, fits in rows:
                f.write("%s,%.2f,%.2f,%.0f,%.0f,%s\n" % (name, w, h, a.pitch_um, a.depth_um,
                                                         "yes" if fits else "no"))
    print("slot: %s" % ("PASS" if not bad else "FAIL (%d of %d do not fit)" % (bad, len(rows))))
    return 1 if bad else 0


if __name__ == "__main__":
    entry.run(main)
