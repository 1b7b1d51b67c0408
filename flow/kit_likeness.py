"""How near one cell's Activ, GatPoly and Metal1 come to a kit cell's, each measure the least
over a set of alignments of ours:

    likeness(ours, kit)    -> Nearest: the XOR, as a fraction of the two cells' summed area
    containment(ours, kit) -> Nearest: the kit cell's area that ours leaves uncovered, as a
                              fraction of the kit cell's (a kit cell whole inside ours reads 0)
    Nearest = (fraction, orientation, shift, area per layer)

0 is an equal pair (or the kit cell whole inside ours); 1 is nothing in common. A copy with a
small change (a shape added, removed or moved, the whole cell moved, turned or mirrored) stays
near 0, where an equal-or-nothing test of the areas (issue 44) let it through.

Alignment: each of the 8 orientations of ours (R0, R90, R180, R270 and their mirrors), each
moved by candidate shifts that put ours on the kit cell:
  - each corner and the centre of the bounding box of the three layers together and of each
    layer alone (a shape added or moved at one side leaves the other side's corners in place);
  - the shifts most often seen between the centres of the merged polygons' bounding boxes of
    one layer in ours and the other (most polygons of a copy keep their place relative to each
    other, whatever moved the box).
The least over these is an upper bound of the least over all shifts: a near pair may read
farther than it is, never nearer.

Bounds that cannot hide a near pair (apart_bound, uncovered_bound): the XOR of two regions is
at least the difference of their areas, and a region leaves at least its excess over the other
uncovered, whatever the alignment.
"""
from collections import Counter, namedtuple
from fractions import Fraction

import klayout.db as db

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0)}
ORIENTATIONS = {"R0": db.Trans.R0, "R90": db.Trans.R90, "R180": db.Trans.R180,
                "R270": db.Trans.R270, "MX": db.Trans.M0, "MY": db.Trans.M90,
                "M45": db.Trans.M45, "M135": db.Trans.M135}
VOTED_SHIFTS = 3  # the most frequent polygon-centre shifts tried per orientation

Nearest = namedtuple("Nearest", "fraction orientation shift area")  # area: per layer


def layers_of(ly, cell):
    """The merged, flattened Activ, GatPoly and Metal1 of a cell, by name."""
    regs = {}
    for name, (l, d) in LAYERS.items():
        li = ly.find_layer(l, d)
        regs[name] = (db.Region(cell.begin_shapes_rec(li)).merged()
                      if li is not None else db.Region())
    return regs


def areas(regs):
    return {n: regs[n].area() for n in LAYERS}


def apart_bound(a_areas, b_areas):
    """A lower bound of likeness(a, b).fraction under any alignment (None: both empty)."""
    total = sum(a_areas.values()) + sum(b_areas.values())
    if total == 0:
        return None
    return Fraction(sum(abs(a_areas[n] - b_areas[n]) for n in LAYERS), total)


def _anchor_points(box):
    """Corners and twice the centre (kept integer) of a box; None for an empty one."""
    if box.empty():
        return None
    return [(box.left, box.bottom), (box.left, box.top), (box.right, box.bottom),
            (box.right, box.top), (box.left + box.right, box.bottom + box.top)]


def _boxes(regs):
    whole = db.Box()
    for r in regs.values():
        whole += r.bbox()
    return [whole] + [regs[n].bbox() for n in LAYERS]


def _centre_votes(ours, kit):
    votes = Counter()
    for n in LAYERS:
        kc = [(b.left + b.right, b.bottom + b.top) for b in (p.bbox() for p in kit[n].each())]
        for p in ours[n].each():
            b = p.bbox()
            ox, oy = b.left + b.right, b.bottom + b.top
            for kx, ky in kc:
                if (kx - ox) % 2 == 0 and (ky - oy) % 2 == 0:
                    votes[((kx - ox) // 2, (ky - oy) // 2)] += 1
    return [s for s, _ in sorted(votes.items(), key=lambda sv: (-sv[1], sv[0]))[:VOTED_SHIFTS]]


def candidate_shifts(ours, kit):
    """The shifts (dx, dy) in dbu tried to put ours (already oriented) on kit."""
    shifts = []
    for ob, kb in zip(_boxes(ours), _boxes(kit)):
        op, kp = _anchor_points(ob), _anchor_points(kb)
        if op is None or kp is None:
            continue
        for i, ((ox, oy), (kx, ky)) in enumerate(zip(op, kp)):
            dx, dy = kx - ox, ky - oy
            shifts.append((dx // 2, dy // 2) if i == 4 else (dx, dy))
    shifts += _centre_votes(ours, kit)
    return list(dict.fromkeys(shifts)) or [(0, 0)]  # an empty side: nothing to align


def apart(ours, kit, shift):
    """Per layer, the area in one cell and not the other, ours moved by shift."""
    t = db.Trans(db.Vector(*shift))
    return {n: (ours[n].transformed(t) ^ kit[n]).area() for n in LAYERS}


def uncovered(ours, kit, shift):
    """Per layer, the kit cell's area that ours, moved by shift, does not cover."""
    t = db.Trans(db.Vector(*shift))
    return {n: (kit[n] - ours[n].transformed(t)).area() for n in LAYERS}


def has_transistor(regs):
    return not (regs["GatPoly"] & regs["Activ"]).is_empty()


def _nearest(ours, kit, per_layer, total):
    if total == 0:
        return None
    best = None
    for oname, rot in ORIENTATIONS.items():
        turned = {n: r.transformed(db.Trans(rot)) for n, r in ours.items()}
        for shift in candidate_shifts(turned, kit):
            area = per_layer(turned, kit, shift)
            s = sum(area.values())
            if best is None or s < sum(best.area.values()):
                best = Nearest(Fraction(s, total), oname, shift, area)
            if s == 0:
                return best
    return best


def likeness(ours, kit, ours_areas=None, kit_areas=None):
    """The alignment of ours that leaves the least XOR with kit, its fraction of the two
    cells' summed area. None when both are empty on all three layers."""
    total = sum((ours_areas or areas(ours)).values()) + sum((kit_areas or areas(kit)).values())
    return _nearest(ours, kit, apart, total)


def containment(ours, kit, kit_areas=None):
    """The alignment of ours that covers the most of kit, the uncovered fraction of the kit
    cell's area: a kit cell placed whole inside a larger cell of ours reads 0, whatever else
    ours holds. None for an empty kit cell."""
    return _nearest(ours, kit, uncovered, sum((kit_areas or areas(kit)).values()))


def uncovered_bound(ours_areas, kit_areas):
    """A lower bound of containment(ours, kit).fraction under any alignment."""
    total = sum(kit_areas.values())
    if total == 0:
        return None
    return Fraction(sum(max(0, kit_areas[n] - ours_areas[n]) for n in LAYERS), total)
