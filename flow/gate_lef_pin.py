#!/usr/bin/env python3
"""LEF-pin gate (flow/lef_gds_check.py: each PIN RECT lies inside its drawn Metal and its pin
shape) at its limit: the pin where the LEF puts it, and moved 5 nm.

  gate_lef_pin.py --cell C --pin P --dx-nm 0 --dy-nm 0 --expect pass|fail --work DIR

A copy of build/lib/yabis.lef gets every RECT of C/P moved by (dx, dy) (damage.move_lef_pin).
The unmoved pin is a case at the limit only if its RECTs reach the edge of their shape on
every side (one database unit more, in any direction, leaves it): that is checked here and
is the case's placement. Past the limit, the check must fail on this pin's RECT not being
covered by its drawing and its pin layer, and on nothing else.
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
import lef_gds_check  # noqa: E402

B = ROOT / "build"
DIRECTIONS = ((1, 0), (-1, 0), (0, 1), (0, -1))


def at_edge(lef, gds, cell, pin):
    """-> {(dx, dy): True when the pin's RECTs, moved one dbu that way, leave their shape}."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    rects = lef_gds_check.parse_lef(lef)[cell]["pins"][pin]
    um = lambda v: int(round(v / ly.dbu))
    edge = {}
    for d in DIRECTIONS:
        left = False
        for layer, r in rects:
            for ld in lef_gds_check.LAYERS[layer][:2]:
                shape = lef_gds_check.region(ly, c, ld)
                moved = db.Region(db.Box(um(r[0]) + d[0], um(r[1]) + d[1],
                                         um(r[2]) + d[0], um(r[3]) + d[1]))
                left |= not (moved - shape).is_empty()
        edge[d] = left
    return edge


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--pin", required=True)
    ap.add_argument("--dx-nm", type=int, default=0)
    ap.add_argument("--dy-nm", type=int, default=0)
    ap.add_argument("--expect", required=True, choices=["pass", "fail"])
    ap.add_argument("--work", required=True)
    a = ap.parse_args()
    lef, gds = B / "lib" / "yabis.lef", B / "gds" / "yabis.gds"
    bad = Path(a.work) / ("yabis_%s_%s_%+d_%+d.lef" % (a.cell, a.pin, a.dx_nm, a.dy_nm))
    print(damage.move_lef_pin(lef, a.cell, a.pin, a.dx_nm * 1e-3, bad, a.dy_nm * 1e-3))
    moved = (a.dx_nm, a.dy_nm) != (0, 0)
    if moved:
        new = lef_gds_check.parse_lef(bad)[a.cell]["pins"][a.pin]
        old = lef_gds_check.parse_lef(lef)[a.cell]["pins"][a.pin]
        step = (a.dx_nm, a.dy_nm, a.dx_nm, a.dy_nm)
        placed = len(new) == len(old) and all(
            round((v - u) * 1e3) == s for (_, r1), (_, r0) in zip(new, old)
            for v, u, s in zip(r1, r0, step))
    else:
        edge = at_edge(bad, gds, a.cell, a.pin)
        print("RECTs at the edge of their shape: %s" % ", ".join(
            "%+d,%+d %s" % (d[0], d[1], "yes" if e else "NO") for d, e in edge.items()))
        placed = all(edge.values())
    rc, out = gate_cases.run([HERE / "lef_gds_check.py", "--lef", bad, "--gds", gds,
                              "--macros", a.cell])
    errs = [l.strip() for l in out.splitlines() if l.startswith("  ")]
    mine = re.compile(r"^%s/%s: RECT .* not covered by (drawing|pin) " % (a.cell, a.pin))
    kinds = {mine.match(e).group(1) for e in errs if mine.match(e)}
    reason = kinds == {"drawing", "pin"} and all(mine.match(e) for e in errs)
    what = "%s/%s moved (%d, %d) nm" % (a.cell, a.pin, a.dx_nm, a.dy_nm)
    return gate_cases.verdict(what, a.expect, rc, placed, reason)


if __name__ == "__main__":
    sys.exit(main())
