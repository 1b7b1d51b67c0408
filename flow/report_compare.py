#!/usr/bin/env python3
"""Compare a committed report with the one regenerated from this run, number by number.

  report_compare.py REPORT COMMITTED.md REGENERATED.md

REPORT names the rule set (flow/report_rules.py: structures, sensor_layout, block): which
numbers are exact and which simulated, with their tolerance. Every committed row must have
its regenerated counterpart, with the same text and every number within its kind's
tolerance; a committed row the regenerated report lacks passes only if it carries the heavy
target and date that made it; a regenerated row the committed report lacks fails (the
committed report is behind). Exit 0 only if nothing failed; the last line is the verdict.
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import report_parse as P  # noqa: E402
import report_rules as R  # noqa: E402
import entry  # noqa: E402


def _where(row):
    key = " / ".join(str(k) for k in row.key)
    return "line %d [%s] %s" % (row.line, row.section or "top", key[:90])


def compare_rows(report, a, b):
    """Problems between committed row a and regenerated row b (same key)."""
    out = []
    ca = {c.column: c for c in a.cells}
    cb = {c.column: c for c in b.cells}
    if set(ca) != set(cb):
        return ["%s: columns differ (%s / %s)" % (_where(a), sorted(ca), sorted(cb))]
    for col, x in ca.items():
        y = cb[col]
        if x.mask != y.mask or len(x.numbers) != len(y.numbers):
            out.append("%s%s: text differs: committed '%s', regenerated '%s'" % (
                _where(a), " col '%s'" % col if col else "", x.mask, y.mask))
            continue
        kind = R.kind_of(report, a.section, col if a.table else None, x.mask, a.key)
        for u, v in zip(x.numbers, y.numbers):
            tol = R.tolerance(kind, u, v)
            if abs(u - v) > tol:
                out.append("%s%s: %s committed %s, regenerated %s (|diff| %s > %s)" % (
                    _where(a), " col '%s'" % col if col else "", kind, u, v, abs(u - v), tol))
    return out


def compare(report, committed_text, regenerated_text):
    """-> (problems, notes): problems fail the comparison; notes list the heavy-only rows."""
    com = [r for r in P.parse(committed_text) if not R.excluded(report, r.section)]
    reg = [r for r in P.parse(regenerated_text) if not R.excluded(report, r.section)]
    index = {(r.section, r.table, r.key): r for r in reg}
    problems, notes, used = [], [], set()
    compared = 0
    for a in com:
        k = (a.section, a.table, a.key)
        b = index.get(k)
        if b is not None:
            used.add(k)
            compared += 1
            problems += compare_rows(report, a, b)
        elif a.provenance and a.provenance[0] in R.HEAVY_TARGETS:
            notes.append("%s: only `make %s` makes it (on %s)" % (_where(a), *a.provenance))
        elif a.provenance:
            problems.append("%s: missing on the regenerated side, and `make %s` is not a heavy "
                            "target (%s)" % (_where(a), a.provenance[0], ", ".join(R.HEAVY_TARGETS)))
        else:
            problems.append("%s: missing on the regenerated side (no 'made by `make ...` on "
                            "DATE' on it)" % _where(a))
    for b in reg:
        if (b.section, b.table, b.key) not in used:
            problems.append("%s: regenerated, not in the committed report" % _where(b))
    if compared == 0:
        problems.append("no row compared")
    return problems, notes, compared


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("report", choices=sorted(R.REPORTS))
    ap.add_argument("committed")
    ap.add_argument("regenerated")
    a = ap.parse_args(argv)
    # a report missing is an error (exit 2), never a compare that failed
    entry.check(files=[("committed report", a.committed), ("regenerated report", a.regenerated)])
    texts = [Path(p).read_text() for p in (a.committed, a.regenerated)]
    problems, notes, n = compare(a.report, *texts)
    for s in notes:
        print("heavy: " + s)
    for s in problems:
        print("FAIL: " + s)
    print("report/%s: %s, %d rows compared, %d heavy-only rows with their provenance, "
          "%d problems (%s vs %s)" % (a.report, "FAIL" if problems else "PASS", n, len(notes),
                                      len(problems), a.committed, a.regenerated))
    return 1 if problems else 0


if __name__ == "__main__":
    entry.run(main)
