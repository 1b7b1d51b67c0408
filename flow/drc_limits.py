#!/usr/bin/env python3
"""A DRC gate at its limit and one grid step past it, on a damaged copy run by the kit's DRC.

  drc_limits.py M1.b at-limit   --layout yb_nand2_1   input B's island moved to exactly M1.b
  drc_limits.py M1.a past-limit --layout yb_nand2_1   the tap's VSS rail narrowed to M1.a - grid
  drc_limits.py nmosi.b at-limit --layout yb_bbics_n  nBuLay edge at exactly nmosi.b

at-limit passes when DRC (flow/drc.py, verdict from its report) finds zero errors;
past-limit passes when DRC fails and the only rule it names is the one under test.
Rule values and the grid come from the kit's rule JSON (drc_limit_rules.py).
"""
import argparse
import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import damage  # noqa: E402
import drc_limit_rules  # noqa: E402
import entry  # noqa: E402
import flowenv  # noqa: E402

B = ROOT / "build"


def cell_context(cell):
    """A row cell between two taps, flattened: (gds, top)."""
    return B / "flat" / ("ctx_%s.gds" % cell), "ctx_" + cell


def tap_rail_window(gds, top, net="VSS"):
    """The pin shape of `net` under its leftmost text: the left tap's stretch of the rail.
    No Cont or Via1 lies under it (the tap's contacts sit on its own well island), so
    narrowing it puts the width rule alone to the test."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    pins = db.Region(cell.begin_shapes_rec(ly.layer(*damage.pin_text_layers(damage.METAL1)[0])))
    texts = [s.trans() * s.shape().text.trans.disp.to_p()
             for s in cell.begin_shapes_rec(ly.layer(*damage.pin_text_layers(damage.METAL1)[1]))
             if s.shape().is_text() and s.shape().text_string == net]
    if not texts:
        raise ValueError("no %s text in %s" % (net, top))
    at = min(texts, key=lambda p: (p.x, p.y))
    shape = [p for p in pins.each() if p.inside(at)]
    if not shape:
        raise ValueError("no %s pin shape under its text at %s" % (net, at))
    return shape[0].bbox().to_dtype(ly.dbu)


def damage_m1b(layout, value, out, label):
    gds, top = cell_context(layout)
    return top, damage.damage_spacing(gds, top, damage.METAL1, out, new_gap_um=value,
                                      mover_label=label)


def damage_m1a(layout, value, out, label):
    gds, top = cell_context(layout)
    w = tap_rail_window(gds, top)
    # the rail's upper edge comes down: its lower edge and the VSS text stay put
    return top, damage.narrow_line(gds, top, damage.METAL1, out, value,
                                   (w.left, w.bottom, w.right, w.top), side="top")


def damage_nmosi_b(layout, value, out, label):
    return layout, damage.shrink_nbulay_to_enclosure(B / "gds" / (layout + ".gds"), layout,
                                                     out, value)


CASES = {"M1.b": damage_m1b, "M1.a": damage_m1a, "nmosi.b": damage_nmosi_b}


def verdict(case, rc, result, rule):
    """at-limit: zero errors. past-limit: DRC fails, naming `rule` and nothing else."""
    per_rule = result.get("per_rule") or {}
    if result.get("errors_total") is None:
        return False, "no DRC report"
    if case == "at-limit":
        return rc == 0 and result["errors_total"] == 0, "%d errors" % result["errors_total"]
    named = sorted(per_rule)
    return entry.found_fault(rc) and named == [rule], "rules named: %s" % (", ".join(
        "%s:%d" % (k, per_rule[k]) for k in named) or "none")


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawTextHelpFormatter)
    ap.add_argument("rule", choices=sorted(CASES))
    ap.add_argument("case", choices=["at-limit", "past-limit"])
    ap.add_argument("--layout", required=True, help="row cell (its tap context) or structure")
    ap.add_argument("--label", default="B", help="M1.b: the text of the island to move")
    a = ap.parse_args()
    limit = drc_limit_rules.rule_um(a.rule)
    # one grid step past the limit: the closest a real layout can come to it and fail
    value = limit if a.case == "at-limit" else limit - drc_limit_rules.grid_um()
    work = flowenv.fresh_dir(B / "drc_limits" / ("%s_%s_%s" % (a.rule, a.case, a.layout)))
    bad = work / (a.layout + ".gds")
    top, what = CASES[a.rule](a.layout, value, bad, a.label)
    print("%s %s = %g um (%s): %s" % (a.rule, a.case, value, "limit" if value == limit else
                                       "limit - grid", what))
    rc, out = flowenv.run_python([HERE / "drc.py", "--gds", bad, "--top", top,
                                  "--run-dir", work / "drc"])
    res = work / "drc" / "drc_result.json"
    result = json.loads(res.read_text()) if res.is_file() else {}
    ok, why = verdict(a.case, rc, result, a.rule)
    print("%s: %s %s at %g um on %s (%s)" % ("PASS" if ok else "FAIL", a.rule, a.case, value,
                                            a.layout, why))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
