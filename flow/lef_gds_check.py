#!/usr/bin/env python3
"""Check that the LEF and the GDS of each macro agree.

Per MACRO: SIZE equals the prBoundary 189/4 box (lower-left at 0,0), or the
cell bbox if it has no prBoundary; each PIN RECT is covered by the merged
drawing layer AND by the merged pin layer; a text with the pin name on the
text layer lies inside the pin-layer shapes that this pin's RECTs touch;
every GDS text on 8/25 or 10/25 belongs to a LEF pin of the macro.
Layers: Metal1 8/0, 8/2, 8/25; Metal2 10/0, 10/2, 10/25.
"""
import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import entry  # noqa: E402

LAYERS = {"Metal1": ((8, 0), (8, 2), (8, 25)), "Metal2": ((10, 0), (10, 2), (10, 25))}
PRBOUNDARY = (189, 4)


def parse_lef(path):
    """{macro: {'size': (w, h), 'pins': {pin: [(layer, (x1, y1, x2, y2))]},
    'obs': [(layer, rect)]}} in um. Statements end with ';'."""
    text = re.sub(r"#.*", "", Path(path).read_text())
    macros, cur, pin, layer, in_obs = {}, None, None, None, False
    for stmt in re.split(r";|\n", text):
        t = stmt.split()
        if not t:
            continue
        k = t[0].upper()
        if k == "MACRO":
            cur = macros.setdefault(t[1], {"size": None, "pins": {}, "obs": []})
            pin, in_obs = None, False
        elif cur is None:
            continue
        elif k == "SIZE":
            cur["size"] = (float(t[1]), float(t[3]))
        elif k == "PIN":
            pin = cur["pins"].setdefault(t[1], [])
        elif k == "OBS":
            in_obs, pin = True, None
        elif k == "LAYER":
            layer = t[1]
        elif k == "RECT":
            nums = [float(v) for v in t[1:] if re.match(r"^-?[\d.]+$", v)]
            rect = (layer, tuple(nums[:4]))
            if in_obs:
                cur["obs"].append(rect)
            elif pin is not None:
                pin.append(rect)
        elif k in ("POLYGON", "VIA") and (pin is not None or in_obs):
            raise SystemExit("LEF %s not supported by this check" % k)
        elif k == "END" and len(t) > 1 and t[1] in macros:
            cur, pin, in_obs = None, None, False
        elif k == "END" and len(t) == 1 and in_obs:
            in_obs = False
    return macros


def region(ly, cell, ld):
    li = ly.find_layer(*ld)
    return db.Region(cell.begin_shapes_rec(li)).merged() if li is not None else db.Region()


def texts(ly, cell, ld):
    li = ly.find_layer(*ld)
    out = []
    if li is not None:
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                out.append((s.text_string, it.trans() * s.text.trans.disp))
            it.next()
    return out


def check_macro(ly, name, m):
    errs = []
    cell = ly.cell(name)
    if cell is None:
        return ["%s: no GDS cell" % name]
    um = lambda v: int(round(v / ly.dbu))
    prb = region(ly, cell, PRBOUNDARY)
    box = prb.bbox() if not prb.is_empty() else cell.bbox()
    if m["size"] is None:
        errs.append("%s: no SIZE" % name)
    elif (box.left, box.bottom, box.right, box.top) != (0, 0, um(m["size"][0]), um(m["size"][1])):
        errs.append("%s: SIZE %s BY %s but %s is %s" % (name, m["size"][0], m["size"][1],
                    "prBoundary" if not prb.is_empty() else "bbox", box))
    lef_pins = set()
    nwell_texts = {t for t, _ in texts(ly, cell, (31, 25))}
    for pin, rects in m["pins"].items():
        if not rects:
            # Bulk pins of tapless cells are the wells themselves: no metal to draw.
            # VNW must then be the NWell's own text; VPW (no text layer in the deck) is
            # accepted by name alone.
            if pin == "VPW" or (pin == "VNW" and "VNW" in nwell_texts):
                lef_pins.add(pin)
                continue
            errs.append("%s/%s: PIN without RECT" % (name, pin))
        for layer, r in rects:
            if layer not in LAYERS:
                errs.append("%s/%s: pin layer %s not checked" % (name, pin, layer))
                continue
            drw_ld, pin_ld, txt_ld = LAYERS[layer]
            lef_pins.add((pin, txt_ld))
            rr = db.Region(db.Box(um(r[0]), um(r[1]), um(r[2]), um(r[3])))
            for what, ld in (("drawing", drw_ld), ("pin", pin_ld)):
                if not (rr - region(ly, cell, ld)).is_empty():
                    errs.append("%s/%s: RECT %s %s not covered by %s %d/%d"
                                % (name, pin, layer, r, what, ld[0], ld[1]))
            pin_shapes = region(ly, cell, pin_ld).interacting(rr)
            if not any(t == pin and any(poly.inside(p) for poly in pin_shapes.each())
                       for t, p in texts(ly, cell, txt_ld)):
                errs.append("%s/%s: no text %s on %d/%d inside the pin shapes of RECT %s"
                            % (name, pin, pin, txt_ld[0], txt_ld[1], r))
    for layer, (_, _, txt_ld) in LAYERS.items():
        for t, p in texts(ly, cell, txt_ld):
            if (t, txt_ld) not in lef_pins:
                errs.append("%s: GDS text %s on %d/%d at %s has no LEF pin on %s"
                            % (name, t, txt_ld[0], txt_ld[1], p, layer))
    return errs


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--lef", required=True)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--macros", default="", help="comma list; default: every LEF macro")
    a = ap.parse_args()
    entry.check(files=[("LEF", a.lef), ("GDS", a.gds)])
    macros = parse_lef(a.lef)
    names = [n for n in a.macros.split(",") if n] or sorted(macros)
    if any(n not in macros for n in names):
        raise entry.Error("no macro %s in %s" % (", ".join(n for n in names if n not in macros), a.lef))
    ly = db.Layout()
    ly.read(a.gds)
    errs = []
    for n in names:
        errs += check_macro(ly, n, macros[n]) if n in macros else ["%s: not in LEF" % n]
    for e in errs:
        print("  " + e)
    if errs or not names:
        print("LEF/GDS: FAIL (%d mismatches in %d macros)" % (len(errs), len(names)))
        return 1
    print("LEF/GDS: %d macros agree" % len(names))
    return 0


if __name__ == "__main__":
    entry.run(main)
