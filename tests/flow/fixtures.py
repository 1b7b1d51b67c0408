"""Helpers for the flow self-tests: cut one cell (GDS), its subckt (CDL), and
write a LEF entry from the cell's own pin shapes (8/2 + text 8/25), so a
known-good LEF exists even for cells whose shipped LEF differs from the GDS
(the kit's LEF has rail-drop RECTs that its 8/2 shapes do not cover)."""
import re
from pathlib import Path

import klayout.db as db


def extract_subckt(cdl, name, out):
    lines = Path(cdl).read_text().splitlines()
    keep, on = [], False
    for l in lines:
        t = l.split()
        if t[:1] and t[0].upper() == ".SUBCKT" and len(t) > 1 and t[1] == name:
            on = True
        if on:
            keep.append(l)
            if t[:1] and t[0].upper() == ".ENDS":
                break
    if not keep:
        raise ValueError("no .subckt %s in %s" % (name, cdl))
    Path(out).write_text("\n".join(keep) + "\n")
    return out


def lef_from_gds(gds, top, out):
    """MACRO with SIZE = prBoundary and one PIN per 8/25 text: the merged
    8/2 polygons holding the text, written as RECTs (Metal1 only)."""
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(top)
    um = lambda v: "%.3f" % (v * ly.dbu)
    prb = db.Region(c.begin_shapes_rec(ly.layer(189, 4))).bbox()
    pins = db.Region(c.begin_shapes_rec(ly.layer(8, 2))).merged()
    txt = {}
    it = c.begin_shapes_rec(ly.layer(8, 25))
    while not it.at_end():
        s = it.shape()
        if s.is_text():
            txt.setdefault(s.text_string, []).append(it.trans() * s.text.trans.disp)
        it.next()
    w = ["MACRO %s" % top, "  CLASS CORE ;", "  ORIGIN 0 0 ;",
         "  SIZE %s BY %s ;" % (um(prb.width()), um(prb.height()))]
    for name, pts in sorted(txt.items()):
        polys = db.Region([p for p in pins.each() if any(p.inside(q) for q in pts)])
        w += ["  PIN %s" % name, "    PORT", "      LAYER Metal1 ;"]
        for part in polys.decompose_trapezoids_to_region().each():  # Manhattan: boxes
            bb = part.bbox()
            w.append("        RECT %s %s %s %s ;" % (um(bb.left), um(bb.bottom),
                                                 um(bb.right), um(bb.top)))
        w += ["    END", "  END %s" % name]
    w += ["END %s" % top, ""]
    Path(out).write_text("VERSION 5.8 ;\n" + "\n".join(w) + "END LIBRARY\n")
    return out
