#!/usr/bin/env python3
"""Unit test of the damages behind the DRC gate cases (flow/damage.py): each damaged copy
holds exactly the gap, width or enclosure asked for, measured here with KLayout on the
written file, and its pin shapes and texts stay on the metal. Small synthetic layouts (known
numbers, and the refusals), then the very copies the gate/drc/* checks build.
Exit 0 when every assertion holds."""
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "flow"))
import damage  # noqa: E402
import drc_limit_rules  # noqa: E402
import drc_limits  # noqa: E402

WORK = ROOT / "build" / "drc_limits" / "unit"
M1, PIN, TXT = damage.METAL1, (8, 2), (8, 25)
failures = []


def check(ok, what):
    print("%s %s" % ("ok  " if ok else "FAIL", what))
    if not ok:
        failures.append(what)


def raises(fn, what):
    try:
        fn()
    except (ValueError, RuntimeError) as e:
        check(True, "%s refused (%s)" % (what, e))
        return
    check(False, "%s refused" % what)


def load(path):
    ly = db.Layout()
    ly.read(str(path))
    return ly, ly.top_cells()[0]


def region(ly, cell, ld):
    return db.Region(cell.begin_shapes_rec(ly.layer(*ld))).merged()


def texts(ly, cell, ld=TXT):
    return {(s.shape().text_string, (s.trans() * s.shape().text.trans.disp.to_p()).x,
             (s.trans() * s.shape().text.trans.disp.to_p()).y)
            for s in cell.begin_shapes_rec(ly.layer(*ld)) if s.shape().is_text()}


def text_point(ly, cell, name):
    return next(db.Point(x, y) for n, x, y in texts(ly, cell) if n == name)


def gap_of(ly, cell, name):
    """Nearest Euclidean distance (dbu) from the Metal1 polygon under text `name` to the rest."""
    m1 = region(ly, cell, M1)
    at = text_point(ly, cell, name)
    own = db.Region([p for p in m1.each() if p.inside(at)])
    rest = m1 - own
    return min(ep.distance() for ep in own.separation_check(rest, 10000).each())


def narrowest(ly, cell, ld=M1):
    return min(ep.distance() for ep in region(ly, cell, ld).width_check(10000).each())


def rail_width(ly, cell, window):
    """Height of the Metal1 inside the tap rail window (um box) of the original layout."""
    return (region(ly, cell, M1) & db.Region(window.to_itype(ly.dbu))).bbox().height()


def island_shift(ly0, c0, ly, c, name):
    """True when the text `name` moved by the same vector as the Metal1 polygon under it."""
    def where(ly, c):
        at = text_point(ly, c, name)
        return at, next(p for p in region(ly, c, M1).each() if p.inside(at)).bbox()
    t0, b0 = where(ly0, c0)
    t1, b1 = where(ly, c)
    return t1 - t0 == b1.p1 - b0.p1 and t1 != t0


def nbl_enclosure(ly, cell):
    """nmosi.b as the kit words it: nBuLay around Activ AND nBuLay AND NOT NWell."""
    nbl = region(ly, cell, damage.NBULAY)
    iso = (region(ly, cell, damage.ACTIV) & nbl) - region(ly, cell, damage.NWELL)
    return min(ep.distance() for ep in nbl.enclosing_check(iso, 100000).each())


def pins_off_metal(ly, cell):
    return not (region(ly, cell, PIN) - region(ly, cell, M1)).is_empty()


def hole_uncovered(ly, cell):
    nw = region(ly, cell, damage.NWELL)
    holes = db.Region([db.Polygon(list(p.each_point_hole(h)))
                       for p in nw.each() for h in range(p.holes())])
    return not (holes - region(ly, cell, damage.NBULAY)).is_empty()


def write(cell_boxes, cell_texts, name):
    """A one-cell GDS from {layer: [Box]} and [(layer, string, x, y)] (dbu 1 nm)."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name)
    for ld, boxes in cell_boxes.items():
        for b in boxes:
            top.shapes(ly.layer(*ld)).insert(b)
    for ld, s, x, y in cell_texts:
        top.shapes(ly.layer(*ld)).insert(db.Text(s, db.Trans(db.Vector(x, y))))
    path = WORK / (name + ".gds")
    ly.write(str(path))
    return path


def synthetic_spacing():
    # island B (with its pin and texts) 300 nm right of line A
    src = write({M1: [db.Box(0, 0, 1000, 400), db.Box(1300, 0, 1600, 400)],
                 PIN: [db.Box(0, 0, 1000, 400), db.Box(1300, 0, 1600, 400)]},
                [(TXT, "A", 500, 200), (TXT, "B", 1450, 200), (PIN, "B", 1450, 200)], "syn_gap")
    for gap in (180, 175, 100):
        out = WORK / ("syn_gap_%d.gds" % gap)
        damage.damage_spacing(src, "syn_gap", M1, out, new_gap_um=gap / 1000.0, mover_label="B")
        ly, c = load(out)
        t = texts(ly, c)
        check(gap_of(ly, c, "B") == gap, "synthetic gap asked %d nm, measured %d" % (
            gap, gap_of(ly, c, "B")))
        moved = 300 - gap
        check(("B", 1450 - moved, 200) in t and ("A", 500, 200) in t,
              "text B moved %d nm with its island, text A stayed" % moved)
        check(("B", 1450 - moved, 200) in texts(ly, c, PIN), "pin-layer text B moved too")
        check(not pins_off_metal(ly, c), "every pin shape still on Metal1 at %d nm" % gap)
    # the measurement can fail: the old damage (metal moved, pin left behind) is seen
    ly, c = load(src)
    for s in list(c.shapes(ly.layer(*M1)).each()):
        if s.box.left == 1300:
            s.transform(db.Trans(db.Vector(-120, 0)))
    check(pins_off_metal(ly, c), "a pin left behind by a metal-only move is caught")
    raises(lambda: damage.damage_spacing(src, "syn_gap", M1, WORK / "x.gds", 0.18,
                                         mover_label="nokit"), "a mover text that does not exist")
    raises(lambda: damage.damage_spacing(src, "syn_gap", M1, WORK / "x.gds", 0.40,
                                         mover_label="B"), "a gap wider than the present one")


def synthetic_width():
    src = write({M1: [db.Box(0, -145, 2000, 145)], PIN: [db.Box(0, -145, 2000, 145)],
                 damage.CONT: [db.Box(1700, -80, 1860, 80)]},
                [(TXT, "VSS", 500, 0)], "syn_line")
    for w in (160, 155):
        out = WORK / ("syn_line_%d.gds" % w)
        damage.narrow_line(src, "syn_line", M1, out, w / 1000.0, (0, -0.145, 1.5, 0.145))
        ly, c = load(out)
        check(narrowest(ly, c) == w, "synthetic line narrowed to %d nm, measured %d" % (
            w, narrowest(ly, c)))
        check(region(ly, c, M1).bbox().bottom == -145, "its lower edge stayed")
        check(not pins_off_metal(ly, c), "pin clipped to the narrowed metal (%d nm)" % w)
    raises(lambda: damage.narrow_line(src, "syn_line", M1, WORK / "x.gds", 0.16,
                                      (0, -0.145, 2.0, 0.145)), "a strip over a Cont")
    raises(lambda: damage.narrow_line(src, "syn_line", M1, WORK / "x.gds", 0.16,
                                      (1.0, -0.145, 2.5, 0.145)), "a window past the line's end")


def synthetic_nbulay():
    ring = db.Region(db.Box(0, 0, 6000, 5000)) - db.Region(db.Box(1000, 1000, 5000, 4000))
    boxes = {damage.NBULAY: [db.Box(0, 0, 6000, 5000)],
             damage.ACTIV: [db.Box(1400, 1400, 2000, 2000)]}
    src = write(boxes, [], "syn_iso")
    ly, c = load(src)
    c.shapes(ly.layer(*damage.NWELL)).insert(ring)
    ly.write(str(src))
    for e in (1240, 1235):
        out = WORK / ("syn_iso_%d.gds" % e)
        damage.shrink_nbulay_to_enclosure(src, "syn_iso", out, e / 1000.0)
        ly, c = load(out)
        check(nbl_enclosure(ly, c) == e, "synthetic enclosure asked %d nm, measured %d" % (
            e, nbl_enclosure(ly, c)))
        check(not hole_uncovered(ly, c), "the NWell hole stays covered (%d nm)" % e)
        bb = region(ly, c, damage.NBULAY).bbox()
        check(sorted([bb.left, bb.bottom]) == [0, 1400 - e] and (bb.right, bb.top) == (6000, 5000),
              "one nBuLay edge moved, the other three stayed")
    # Activ 2 um inside a hole 1 um inside the nBuLay edge: an edge 1.24 um off it lies in the hole
    far = write({damage.NBULAY: [db.Box(0, 0, 8000, 8000)],
                 damage.ACTIV: [db.Box(3000, 3000, 5000, 5000)]}, [], "syn_far")
    ly, c = load(far)
    c.shapes(ly.layer(*damage.NWELL)).insert(db.Region(db.Box(0, 0, 8000, 8000)) -
                                              db.Region(db.Box(1000, 1000, 7000, 7000)))
    ly.write(str(far))
    raises(lambda: damage.shrink_nbulay_to_enclosure(far, "syn_far", WORK / "x.gds", 1.24),
           "an nBuLay edge that would uncover the NWell hole")


def verdicts():
    """drc_limits.verdict: each way a DRC result can miss the case is refused."""
    v = drc_limits.verdict
    one = {"errors_total": 1, "per_rule": {"M1.b": 1}}
    clean = {"errors_total": 0, "per_rule": {}}
    check(v("at-limit", 0, clean, "M1.b")[0], "verdict: at-limit with zero errors passes")
    check(not v("at-limit", 1, one, "M1.b")[0], "verdict: at-limit with an error fails")
    check(not v("at-limit", 0, {}, "M1.b")[0], "verdict: no DRC report fails")
    check(v("past-limit", 1, one, "M1.b")[0], "verdict: past-limit naming the rule passes")
    check(not v("past-limit", 0, clean, "M1.b")[0], "verdict: past-limit with zero errors fails")
    check(not v("past-limit", 1, {"errors_total": 1, "per_rule": {"M1.a": 1}}, "M1.b")[0],
          "verdict: past-limit naming another rule fails")
    check(not v("past-limit", 1, {"errors_total": 2, "per_rule": {"M1.b": 1, "M1.c": 1}},
                "M1.b")[0], "verdict: past-limit naming a second rule as well fails")


def real_copies():
    """The copies the gate checks build, on the generated layouts."""
    for rule, layout in (("M1.b", "yb_nand2_1"), ("M1.a", "yb_nand2_1"),
                         ("nmosi.b", "yb_bbics_n")):
        limit = drc_limit_rules.rule_um(rule)
        if rule != "nmosi.b":
            gds, top = drc_limits.cell_context(layout)
            ly0, c0 = load(gds)
            window = drc_limits.tap_rail_window(gds, top)
            check(rail_width(ly0, c0, window) > int(round(limit / ly0.dbu)),
                  "%s: the tap's rail starts wider than M1.a" % layout)
        for value in (limit, limit - drc_limit_rules.grid_um()):
            out = WORK / ("%s_%s_%g.gds" % (rule, layout, value))
            drc_limits.CASES[rule](layout, value, out, "B")
            ly, c = load(out)
            want = int(round(value / ly.dbu))
            got = {"M1.b": lambda: gap_of(ly, c, "B"), "M1.a": lambda: rail_width(ly, c, window),
                   "nmosi.b": lambda: nbl_enclosure(ly, c)}[rule]()
            if rule == "M1.b":
                check(island_shift(ly0, c0, ly, c, "B"), "M1.b on %s: text B moved with its "
                      "island" % layout)
            check(got == want, "%s on %s: asked %g um, measured %g um" % (
                rule, layout, value, got * ly.dbu))
            if rule != "nmosi.b":
                check(not pins_off_metal(ly, c), "%s on %s: pin shapes on Metal1" % (rule, layout))
            else:
                check(not hole_uncovered(ly, c), "nmosi.b on %s: NWell hole covered" % layout)


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    synthetic_spacing()
    synthetic_width()
    synthetic_nbulay()
    verdicts()
    real_copies()
    print("%d failed" % len(failures))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
