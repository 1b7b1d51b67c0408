#!/usr/bin/env python3
"""Flatten a cell into its own GDS, texts kept.

LVS and PEX of a tapless cell run on its tap context (ctx_<cell>) flattened: the
p-well has no text layer in the kit's deck, so only the tap's VPW pin can name it,
and pin texts inside subcells do not become top-level ports.
"""
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import entry  # noqa: E402


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--top-texts-only", action="store_true",
                    help="drop the texts of subcells first: a block's pins are its own labels, "
                         "not the A/Y/VNW texts of the cells inside (which would name nets the "
                         "block ties elsewhere, e.g. VNW to VDD in the plain copy)")
    a = ap.parse_args()
    entry.check(files=[("GDS", a.gds)], outputs=[a.out], gds_cells=[(a.gds, [a.top])])
    ly = db.Layout()
    ly.read(a.gds)
    top = ly.cell(a.top)
    if a.top_texts_only:
        for ci in top.called_cells():
            for li in ly.layer_indexes():
                shapes = ly.cell(ci).shapes(li)
                texts = [s for s in shapes.each() if s.is_text()]
                for t in texts:
                    shapes.erase(t)
    top.flatten(-1, True)
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    opt = db.SaveLayoutOptions()
    opt.select_cell(top.cell_index())
    tmp = "%s.tmp%d.gds" % (a.out, os.getpid())  # renamed when whole: make never sees half a GDS
    ly.write(tmp, opt)
    os.replace(tmp, a.out)
    return 0


if __name__ == "__main__":
    entry.run(main)
