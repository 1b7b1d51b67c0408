#!/usr/bin/env python3
"""Planted damages, each written to a copy, to prove that a check can fail.

Each function reads a GDS (or LEF), damages one cell, writes `out`, and
returns a short description. Geometry is flattened in the copy so the damage
works whatever the hierarchy of the input cell is. Layer numbers are the kit's.
"""
import re
from pathlib import Path

import klayout.db as db

from lef_gds_check import PRBOUNDARY as PR_BOUNDARY  # one place for the layer (189, 4)

CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
# The layers a case may name, by the kit's names.
BY_NAME = {"Cont": CONT, "Metal1": METAL1, "Via1": VIA1}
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


GROSS_GAP_UM = 0.10   # the planted fault: far below M1.b (0.18); the gate cases ask exact gaps
SEARCH_UM = 2.0       # neighbours farther than this are never moved towards


def pin_text_layers(layer):
    """The kit gives each metal a pin layer (datatype 2) and a text layer (datatype 25): what
    names a polygon, and must travel with it (a pin left behind trips Pin.a/e on its own)."""
    return [(layer[0], 2), (layer[0], 25)]


def _dbu(ly, um):
    return int(round(um / ly.dbu))


def _is_over(shape, polygon):
    """A text whose origin lies on `polygon`, or a shape overlapping it."""
    if shape.is_text():
        return polygon.inside(shape.text.trans.disp.to_p())
    return not (db.Region(shape.polygon) & db.Region(polygon)).is_empty()


def _move_companions(ly, cell, layer, polygon, move):
    """Move every pin shape and text over `polygon` by `move`; returns how many moved."""
    n = 0
    for ld in pin_text_layers(layer):
        li = ly.find_layer(ld[0], ld[1])
        if li is None:
            continue
        for s in list(cell.shapes(li).each()):
            if _is_over(s, polygon):
                s.transform(db.Trans(move))
                n += 1
    return n


def min_distance(pairs):
    """Smallest distance (dbu) of an edge-pair collection, None when it is empty."""
    d = [ep.distance() for ep in pairs.each()]
    return min(d) if d else None


def _move_towards(mover, other, gap):
    """Vector that moves edge `mover` (and its polygon) along its normal until it faces
    edge `other` at `gap`; None for edges that are not parallel and Manhattan."""
    if mover.dx() == 0 and other.dx() == 0:
        delta = other.p1.x - mover.p1.x
        return db.Vector(delta - (gap if delta > 0 else -gap), 0)
    if mover.dy() == 0 and other.dy() == 0:
        delta = other.p1.y - mover.p1.y
        return db.Vector(0, delta - (gap if delta > 0 else -gap))
    return None


def damage_spacing(gds, top, layer, out, new_gap_um=GROSS_GAP_UM, mover_label=None):
    """Move one polygon of `layer` (tuple) towards its nearest facing neighbour until their gap
    is exactly new_gap_um; the pin shapes and texts over it move with it, nothing else does.
    mover_label: move only the polygon carrying that text (e.g. an input's island).
    Verified before writing: the moved polygon merged with nothing, and its nearest distance
    (Euclidean, as the kit's M1.b) to the rest of the layer is exactly new_gap_um."""
    ly, cell = _load_flat(gds, top)
    li = _layer(ly, layer)
    region = db.Region(cell.begin_shapes_rec(li)).merged()
    new_gap = _dbu(ly, new_gap_um)
    polys = list(region.each())
    allowed = polys
    if mover_label is not None:
        pts = [p.to_p() for p in _label_points(ly, cell, mover_label, pin_text_layers(layer))]
        allowed = [p for p in polys if any(p.inside(pt) for pt in pts)]
        if not allowed:
            raise ValueError("no %s polygon carries the text %s in %s" % (layer, mover_label, top))
    # every gap up to SEARCH_UM facing in projection, nearest first (ties: by position)
    pairs = sorted(region.space_check(_dbu(ly, SEARCH_UM), False, db.Metrics.Projection).each(),
                   key=lambda ep: (ep.distance(), str(ep)))
    for ep in pairs:
        if ep.distance() <= new_gap:
            continue
        for e_mov, e_fix in ((ep.second, ep.first), (ep.first, ep.second)):
            move = _move_towards(e_mov, e_fix, new_gap)
            mover = [p for p in allowed if p.inside(_inside_point(e_mov))]
            if move is None or len(mover) != 1:
                continue
            rest = db.Region([p for p in polys if p is not mover[0]])
            moved = db.Region(mover[0].moved(move))
            if (rest + moved).merged().count() != len(polys):
                continue
            if (min_distance(moved.separation_check(rest, new_gap + 1)) != new_gap):
                continue    # another neighbour came closer than the gap asked for
            cell.shapes(li).clear()
            cell.shapes(li).insert(rest + moved)
            n = _move_companions(ly, cell, layer, mover[0], move)
            _write(cell, out)
            return ("moved %s polygon %s by %s dbu with %d pin shapes/texts: gap %d -> %d dbu"
                    % (layer, mover[0].bbox(), move, n, ep.distance(), new_gap))
    raise RuntimeError("no polygon of %s in %s could be moved to a gap of exactly %g um"
                       % (layer, top, new_gap_um))


def narrow_line(gds, top, layer, out, width_um, window_um, side="top", keep_clear=(CONT, VIA1)):
    """Narrow the straight stretch of `layer` inside window_um (x0, y0, x1, y1) to exactly
    width_um by moving its `side` edge (top/bottom/left/right) inwards.
    The window must hold one rectangle of the layer running right across it (a straight line),
    and the strip taken away must hold nothing of keep_clear (the cuts under and over the
    metal: their enclosure rules would fire instead of the width rule). Pin shapes are
    clipped to the narrowed metal; a text left outside it is an error.
    Verified before writing: the narrowest width of the layer is then exactly width_um."""
    ly, cell = _load_flat(gds, top)
    li = _layer(ly, layer)
    region = db.Region(cell.begin_shapes_rec(li)).merged()
    win = db.DBox(*window_um).to_itype(ly.dbu)
    part = region & db.Region(win)
    b = part.bbox()
    along_x = side in ("top", "bottom")
    runs_across = (b.left, b.right) == (win.left, win.right) if along_x else \
        (b.bottom, b.top) == (win.bottom, win.top)
    if part.count() != 1 or not next(part.each()).is_box() or not runs_across:
        raise ValueError("the window %s of %s does not hold one straight line of %s"
                         % (window_um, top, layer))
    w = _dbu(ly, width_um)
    keep = {"top": db.Box(b.left, b.bottom, b.right, b.bottom + w),
            "bottom": db.Box(b.left, b.top - w, b.right, b.top),
            "right": db.Box(b.left, b.bottom, b.left + w, b.top),
            "left": db.Box(b.right - w, b.bottom, b.right, b.top)}[side]
    strip = db.Region(b) - db.Region(keep)
    if strip.is_empty():
        raise ValueError("the line in %s is already %g um or narrower" % (window_um, width_um))
    for ld in keep_clear:
        cuts = db.Region(cell.begin_shapes_rec(_layer(ly, ld)))
        if not cuts.interacting(strip).is_empty():
            raise ValueError("%s under the strip to remove in %s" % (ld, window_um))
    narrowed = region - strip
    if min_distance(narrowed.width_check(w + 1)) != w:
        raise RuntimeError("narrowed %s: its narrowest width is not %g um" % (layer, width_um))
    cell.shapes(li).clear()
    cell.shapes(li).insert(narrowed)
    clipped = 0
    for ld in pin_text_layers(layer):
        lj = ly.find_layer(ld[0], ld[1])
        if lj is None:
            continue
        for s in list(cell.shapes(lj).each()):
            if not _is_over(s, next(strip.each())):
                continue
            if s.is_text():
                raise ValueError("text %s would be left off the narrowed line" % s.text_string)
            kept = db.Region(s.polygon) & narrowed
            cell.shapes(lj).erase(s)
            cell.shapes(lj).insert(kept)
            clipped += 1
    _write(cell, out)
    return "narrowed %s in %s to %d dbu (%s edge moved by %d dbu), %d pin shapes clipped" % (
        layer, b, w, side, (b.height() if along_x else b.width()) - w, clipped)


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


def add_box_to_cell(gds, cell_name, layer, box_um, out):
    """Add one rectangle (x0, y0, x1, y1 in um, the cell's own coordinates) on `layer` to
    the cell itself, hierarchy kept: every placement of it, in every orientation, carries it.
    The rectangle must lie inside the cell's prBoundary (a damage of that cell alone)."""
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(cell_name)
    if cell is None:
        raise ValueError("cell %s not in %s" % (cell_name, gds))
    box = db.DBox(*box_um)
    frame = db.Region(cell.shapes(_layer(ly, PR_BOUNDARY))).bbox().to_dtype(ly.dbu)
    if frame.empty():
        raise ValueError("cell %s has no prBoundary" % cell_name)
    if not (frame.contains(box.p1) and frame.contains(box.p2)):
        raise ValueError("box %s is not inside the prBoundary %s of %s" % (box_um, frame, cell_name))
    cell.shapes(_layer(ly, layer)).insert(box)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return "added %s box %s to %s" % (layer, box_um, cell_name)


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


ACTIV = (1, 0)
PWELL_BLOCK = (46, 21)


def _nwell_holes(ly, cell):
    nw = db.Region(cell.begin_shapes_rec(_layer(ly, NWELL))).merged()
    holes = db.Region()
    for p in nw.each():
        for h in range(p.holes()):
            holes.insert(db.Polygon(list(p.each_point_hole(h))))
    return holes


def iso_pwell_activ(ly, cell, nbl):
    """The kit deck's Iso-PWell-Activ: Activ AND nBuLay, outside NWell and PWell:block."""
    act = db.Region(cell.begin_shapes_rec(_layer(ly, ACTIV)))
    x1 = db.Region(cell.begin_shapes_rec(_layer(ly, NWELL)))
    x1 += db.Region(cell.begin_shapes_rec(_layer(ly, PWELL_BLOCK)))
    return (act & nbl) - x1


def nbulay_enclosures(ly, cell, nbl=None):
    """nBuLay-to-Iso-PWell-Activ enclosure edge pairs (Euclidean, as nmosi.b), nearest first
    (ties: by position, so the choice of edge is reproducible)."""
    if nbl is None:
        nbl = db.Region(cell.begin_shapes_rec(_layer(ly, NBULAY))).merged()
    iso = iso_pwell_activ(ly, cell, nbl)
    pairs = nbl.enclosing_check(iso, _dbu(ly, SEARCH_UM) * 10)
    return sorted(pairs.each(), key=lambda ep: (ep.distance(), str(ep)))


def shrink_nbulay_to_enclosure(gds, top, out, enclosure_um):
    """Move the one nBuLay edge that sets the smallest enclosure of an Iso-PWell Activ inwards
    until that enclosure is exactly enclosure_um (measured, not assumed). Only that edge
    moves: the other sides keep the NWell-nBuLay ring (nmosi.d) and the cover of the well.
    Refused when the edge would uncover part of an NWell hole: the isolated p-well would then
    join the substrate, a different fault from a short enclosure."""
    ly, cell = _load_flat(gds, top)
    li = _layer(ly, NBULAY)
    nbl = db.Region(cell.shapes(li)).merged()
    pairs = nbulay_enclosures(ly, cell, nbl)
    if not pairs:
        raise ValueError("no Iso-PWell Activ inside nBuLay in %s" % top)
    ep = pairs[0]
    cut = ep.distance() - _dbu(ly, enclosure_um)
    if cut <= 0:
        raise ValueError("enclosure is already %d dbu, not above %g um" % (ep.distance(),
                                                                           enclosure_um))
    # the whole nBuLay edge (the check may report part of it); its inside lies on its right
    e = next(f for poly in nbl.each() for f in poly.each_edge()
             if f.contains(ep.first.p1) and f.contains(ep.first.p2))
    d = e.d()
    n = db.Vector(d.y // max(abs(d.x), abs(d.y)), -d.x // max(abs(d.x), abs(d.y))) * cut
    strip = db.Region(db.Polygon([e.p1, e.p2, e.p2 + n, e.p1 + n]))
    small = nbl - strip
    if not (_nwell_holes(ly, cell) - small).is_empty():
        raise ValueError("nBuLay edge %s moved by %d dbu would uncover an NWell hole of %s"
                         % (e, cut, top))
    got = nbulay_enclosures(ly, cell, small)
    if not got or got[0].distance() != _dbu(ly, enclosure_um):
        raise RuntimeError("shrunk nBuLay: enclosure is not %g um" % enclosure_um)
    cell.shapes(li).clear()
    cell.shapes(li).insert(small)
    _write(cell, out)
    return "nBuLay edge %s of %s moved in by %d dbu: enclosure %d -> %d dbu" % (
        e, top, cut, ep.distance(), got[0].distance())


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


def resize_device(cdl, param, delta_um, out):
    """Change W or L of the first MOS line of a hand-written CDL by delta_um (a copy)."""
    lines = Path(cdl).read_text().splitlines(keepends=True)
    pat = re.compile(r"(\b%s=)([\d.]+)u" % param, re.I)
    for i, line in enumerate(lines):
        m = pat.search(line)
        if line[:1].upper() == "M" and m:
            new = round(float(m.group(2)) + delta_um, 6)
            lines[i] = line[:m.start(2)] + ("%g" % new) + line[m.end(2):]
            Path(out).parent.mkdir(parents=True, exist_ok=True)
            Path(out).write_text("".join(lines))
            return "%s of %s: %s -> %g um" % (param, line.split()[0], m.group(2), new)
    raise ValueError("no MOS line with %s= in %s" % (param, cdl))
