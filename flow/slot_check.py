#!/usr/bin/env python3
"""Each structure must fit one pad-pitch slot of the chip plan (ARCHITECTURE.md): at most
one pad pitch wide and one pad height (180 um) deep. The chip plan does not fix the pitch
yet; the sg13g2_io pads are 80 um wide, so 80 um is the smallest pitch there can be and
the bound used here until the plan sets one (--pitch-um).

  slot_check.py --gds A.gds [--gds B.gds ...] [--csv OUT]

The top cell of each GDS is measured: its bounding box over every layer. Exit 1 when one
structure does not fit (or a file holds no single top cell).
"""
import argparse
import sys
from pathlib import Path

PAD_PITCH_UM = 80.0   # sg13g2_io pad width: the narrowest possible pitch
PAD_HEIGHT_UM = 180.0  # sg13g2_io pad height


def measure(gds):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    tops = list(ly.top_cells())
    if len(tops) != 1:
        raise ValueError("%s: %d top cells" % (gds, len(tops)))
    b = tops[0].dbbox()
    return tops[0].name, b.width(), b.height()


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawTextHelpFormatter)
    ap.add_argument("--gds", action="append", required=True)
    ap.add_argument("--pitch-um", type=float, default=PAD_PITCH_UM)
    ap.add_argument("--depth-um", type=float, default=PAD_HEIGHT_UM)
    ap.add_argument("--csv")
    a = ap.parse_args()
    rows, bad = [], 0
    for g in a.gds:
        try:
            name, w, h = measure(g)
        except ValueError as e:
            print("slot: FAIL (%s)" % e)
            return 1
        fits = w <= a.pitch_um and h <= a.depth_um
        bad += not fits
        rows.append((name, w, h, fits))
        print("%-18s %7.2f x %7.2f um  slot %.0f x %.0f um: %s"
              % (name, w, h, a.pitch_um, a.depth_um, "fits" if fits else "DOES NOT FIT"))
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
    sys.exit(main())
