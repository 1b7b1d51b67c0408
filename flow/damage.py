#!/usr/bin/env python3
"""Planted damages, each written to a copy, to prove that a check can fail.

Each function reads a GDS (or LEF), damages one cell, writes `out`, and
returns a short description. Geometry is flattened in the copy so the damage
works whatever the hierarchy of the input cell is. Layer numbers are the kit's.
"""
import re
from pathlib import Path

import klayout.db as db

CONT = (6, 0)
METAL1 = (8, 0)
TEXT_LAYERS = [(8, 25), (8, 2), (10, 25), (10, 2)]


def _load_flat(gds, top):
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise ValueError("cell %s not in %s" % (top, gds))
    cell.flatten(-1, True)
    return ly, cell


def _layer(ly, ld):
    return ly.layer(ld[0], ld[1])


def _write(cell, out):
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    cell.write(str(out))


def _inside_point(edge):
    """A point 1 dbu to the right of the edge middle (KLayout puts a
    polygon's interior on the right of its edges)."""
    d = edge.d()
    length = max(abs(d.x), abs(d.y))
    mx = (edge.p1.x + edge.p2.x) // 2
    my = (edge.p1.y + edge.p2.y) // 2
    return db.Point(mx + (d.y // length), my - (d.x // length))


def damage_spacing(gds, top, layer, out, rule_space_um=0.18, new_gap_um=0.10):
    """Move one polygon of `layer` (tuple) towards its nearest neighbour so
    their gap becomes new_gap_um (< rule_space_um, e.g. M1.b = 0.18).
    The damage is verified on the merged layer before writing."""
    ly, cell = _load_flat(gds, top)
    li = _layer(ly, layer)
    dbu = ly.dbu
    region = db.Region(cell.begin_shapes_rec(li)).merged()
    new_gap = int(round(new_gap_um / dbu))
    rule = int(round(rule_space_um / dbu))
    # every gap up to 2 um facing in projection, nearest first
    pairs = sorted(region.space_check(int(2.0 / dbu), False, db.Metrics.Projection).each(),
                   key=lambda ep: ep.distance())
    polys = list(region.each())
    for ep in pairs:
        e1, e2 = ep.first, ep.second
        if ep.distance() <= new_gap:
            continue
        if e1.dx() == 0 and e2.dx() == 0:       # vertical edges: move in x
            delta = e1.p1.x - e2.p1.x
            move = db.Vector(delta - (new_gap if delta > 0 else -new_gap), 0)
        elif e1.dy() == 0 and e2.dy() == 0:     # horizontal edges: move in y
            delta = e1.p1.y - e2.p1.y
            move = db.Vector(0, delta - (new_gap if delta > 0 else -new_gap))
        else:
            continue
        pin = _inside_point(e2)
        mover = [p for p in polys if p.inside(pin)]
        if len(mover) != 1:
            continue
        rest = db.Region([p for p in polys if p is not mover[0]])
        moved = mover[0].moved(move)
        damaged = (rest + db.Region(moved)).merged()
        # keep only a damage that really produces a space below the rule
        # and does not merge the moved polygon into another
        if damaged.count() != region.count():
            continue
        if damaged.space_check(rule).is_empty():
            continue
        cell.shapes(li).clear()
        cell.shapes(li).insert(damaged)
        _write(cell, out)
        return "moved %s polygon %s by %s dbu: gap %d -> %d dbu" % (
            layer, mover[0].bbox(), move, ep.distance(), new_gap)
    raise RuntimeError("no polygon of %s in %s could be moved to a gap below %g um"
                       % (layer, top, rule_space_um))


def _label_points(ly, cell, name, layers=((8, 25),)):
    pts = []
    for ld in layers:
        for s in cell.shapes(_layer(ly, ld)).each(db.Shapes.STexts):
            if s.text_string == name:
                pts.append(s.text.trans.disp)
    return pts


def remove_contact_of_net(gds, top, net, out, metal=METAL1, label=(8, 25)):
    """Delete every Cont under the Metal1 island that carries the text `net`.
    For a gate input that is its only contact (poly to Metal1)."""
    ly, cell = _load_flat(gds, top)
    pts = _label_points(ly, cell, net, [label])
    if not pts:
        raise ValueError("no label %s on %s in %s" % (net, label, top))
    m1 = db.Region(cell.begin_shapes_rec(_layer(ly, metal))).merged()
    island = db.Region([p for p in m1.each()
                        if any(p.inside(pt) for pt in pts)])
    ci = _layer(ly, CONT)
    doomed = [s for s in cell.shapes(ci).each()
              if not (db.Region(s.polygon) & island).is_empty()]
    if not doomed:
        raise RuntimeError("net %s has no contact under its Metal1" % net)
    for s in doomed:
        cell.shapes(ci).erase(s)
    _write(cell, out)
    return "removed %d Cont of net %s" % (len(doomed), net)


def swap_labels(gds, top, a, b, out):
    """Swap the strings of text labels a and b on every text layer."""
    ly, cell = _load_flat(gds, top)
    n = 0
    for ld in TEXT_LAYERS:
        if ly.find_layer(ld[0], ld[1]) is None:
            continue
        shapes = cell.shapes(_layer(ly, ld))
        for s in list(shapes.each(db.Shapes.STexts)):
            if s.text_string in (a, b):
                s.text_string = b if s.text_string == a else a
                n += 1
    if n < 2:
        raise RuntimeError("labels %s/%s not both found in %s" % (a, b, top))
    _write(cell, out)
    return "swapped %d labels %s <-> %s" % (n, a, b)


def rename_cell(gds, top, new_name, out):
    """Copy a cell under a new name (geometry unchanged): the XOR check must
    still find it equal to the original."""
    ly, cell = _load_flat(gds, top)
    cell.name = new_name
    _write(cell, out)
    return "copied %s as %s" % (top, new_name)


def extract_cell(gds, top, out):
    """Write one cell (with its children) of a library to its own GDS."""
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise ValueError("cell %s not in %s" % (top, gds))
    _write(cell, out)
    return "extracted %s" % top


def move_lef_pin(lef, macro, pin, dx, out, dy=0.0):
    """Shift every RECT of PIN `pin` in MACRO `macro` by (dx, dy) um."""
    lines = Path(lef).read_text().splitlines(keepends=True)
    in_macro = in_pin = False
    moved = 0
    rect = re.compile(r"^(\s*RECT\s+)([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)(\s*;.*)$",
                      re.S)
    for i, line in enumerate(lines):
        tok = line.split()
        if tok[:1] == ["MACRO"]:
            in_macro = tok[1] == macro
        elif in_macro and tok[:1] == ["PIN"]:
            in_pin = tok[1] == pin
        elif in_macro and tok[:1] == ["END"] and len(tok) > 1 and tok[1] == pin:
            in_pin = False
        elif in_macro and in_pin and tok[:1] == ["RECT"]:
            m = rect.match(line)
            x1, y1, x2, y2 = (float(m.group(k)) for k in range(2, 6))
            lines[i] = "%s%.3f %.3f %.3f %.3f%s" % (
                m.group(1), x1 + dx, y1 + dy, x2 + dx, y2 + dy, m.group(6))
            moved += 1
    if not moved:
        raise RuntimeError("no RECT for %s/%s in %s" % (macro, pin, lef))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("".join(lines))
    return "moved %d RECT of %s/%s by (%g, %g)" % (moved, macro, pin, dx, dy)


def cut_net_metal(gds, top, net, out, metal=METAL1, label=(8, 25), band_um=0.3):
    """Cut the Metal1 island carrying text `net` across its middle (a band
    band_um tall, the island's full width): an inner node split in two."""
    ly, cell = _load_flat(gds, top)
    pts = _label_points(ly, cell, net, [label])
    if not pts:
        raise ValueError("no label %s on %s in %s" % (net, label, top))
    li = _layer(ly, metal)
    m1 = db.Region(cell.begin_shapes_rec(li)).merged()
    island = db.Region([p for p in m1.each() if any(p.inside(pt) for pt in pts)])
    box = island.bbox()
    half = int(round(band_um / ly.dbu / 2))
    yc = (box.bottom + box.top) // 2
    band = db.Region(db.Box(box.left, yc - half, box.right, yc + half))
    kept = m1 - (island & band)
    cell.shapes(li).clear()
    cell.shapes(li).insert(kept)
    _write(cell, out)
    return "cut Metal1 of %s across y=%.3f" % (net, yc * ly.dbu)


def add_box(gds, top, layer, box_um, out):
    """Add one rectangle (x0, y0, x1, y1 in um) on `layer`: a planted short."""
    ly, cell = _load_flat(gds, top)
    cell.shapes(_layer(ly, layer)).insert(db.DBox(*box_um))
    _write(cell, out)
    return "added %s box %s" % (layer, box_um)


NBULAY = (32, 0)
NWELL = (31, 0)


def shrink_nbulay(gds, top, out, shrink_um=3.0):
    """Shrink every nBuLay polygon by shrink_um on each side, then verify that it no longer
    covers the holes of the NWell (the isolated p-well would merge with the substrate)."""
    ly, cell = _load_flat(gds, top)
    li = _layer(ly, NBULAY)
    nbl = db.Region(cell.shapes(li)).merged()
    if nbl.is_empty():
        raise ValueError("no nBuLay in %s" % top)
    small = nbl.sized(-int(round(shrink_um / ly.dbu)))
    nw = db.Region(cell.begin_shapes_rec(_layer(ly, NWELL))).merged()
    hole_region = db.Region()
    for p in nw.each():
        for h in range(p.holes()):
            hole_region.insert(db.Polygon(list(p.each_point_hole(h))))
    if (hole_region - small).is_empty():
        raise ValueError("shrunk nBuLay still covers the NWell holes: shrink more")
    cell.shapes(li).clear()
    cell.shapes(li).insert(small)
    _write(cell, out)
    return "nBuLay of %s shrunk by %.2f um: %.1f um2 of the isolated p-well left uncovered" % (
        top, shrink_um, (hole_region - small).area() * ly.dbu ** 2)


def cover_pin_metal2(gds, top, pin, out):
    """Metal2 over the whole Metal1.pin shape of `pin` (a router's Via1 has no room)."""
    ly, cell = _load_flat(gds, top)
    pins = db.Region(cell.begin_shapes_rec(_layer(ly, (8, 2)))).merged()
    at = None
    for s in cell.shapes(_layer(ly, (8, 25))).each():
        if s.is_text() and s.text.string == pin:
            at = s.text.trans.disp.to_p()
    if at is None:
        raise ValueError("pin %s not in %s" % (pin, top))
    shape = pins.interacting(db.Region(db.Box(at.x - 1, at.y - 1, at.x + 1, at.y + 1)))
    cell.shapes(_layer(ly, (10, 0))).insert(shape.bbox())
    _write(cell, out)
    return "Metal2 %s over pin %s" % (shape.bbox(), pin)


VIA1 = (19, 0)


def cut_flop_input(gds, top, out, flop="yb_dfrrq_1", pin="D", index=5):
    """Cut one stage of a chain from the previous: delete the block's own Via1 on pin `pin`
    of the index-th `flop` instance (ordered by row, then x) in the hierarchical `top`.
    The hierarchy is kept (the cell pins name the spot); flatten the copy afterwards."""
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise ValueError("cell %s not in %s" % (top, gds))
    insts = sorted((i for i in cell.each_inst() if i.cell.name == flop),
                   key=lambda i: (i.trans.disp.y, i.trans.disp.x))
    if len(insts) <= index:
        raise ValueError("%s holds %d %s, no instance %d" % (top, len(insts), flop, index))
    inst = insts[index]
    child = inst.cell
    pts = _label_points(ly, child, pin)
    pins = db.Region(child.shapes(_layer(ly, (8, 2))))
    shape = db.Region([p for p in pins.each() if any(p.inside(pt) for pt in pts)])
    if shape.is_empty():
        raise ValueError("%s has no pin shape %s" % (flop, pin))
    shape.transform(inst.trans)
    vi = _layer(ly, VIA1)
    doomed = [s for s in cell.shapes(vi).each() if not (db.Region(s.polygon) & shape).is_empty()]
    if not doomed:
        raise RuntimeError("no Via1 of %s on %s pin %s" % (top, flop, pin))
    for s in doomed:
        cell.shapes(vi).erase(s)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return "removed %d Via1 on %s of %s #%d at %s: the stage is cut from the previous one" % (
        len(doomed), pin, flop, index, inst.trans.disp)
