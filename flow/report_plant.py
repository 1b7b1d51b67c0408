#!/usr/bin/env python3
"""Planted cases for the report comparison: a copy of a committed report with one thing
changed, compared (flow/report_compare.py) with the committed report standing in for the
regenerated one, or the other way round.

  report_plant.py REPORT COMMITTED.md --expect pass|fail --work DIR CASE...
  CASE: --row R --column C --shift {+,-}{at,past}  one number of that cell moved by its
                                                   tolerance (at) or one printed unit more (past)
        --row R --column C --text NEW              that cell's text replaced
        --drop-row R                               the regenerated side lacks row R
        --extra-row R                              the regenerated side holds a copy of row R
                                                   under another key
        --heavy dropped|unmarked|wrong-target      the regenerated side lacks the rows that
                                                   carry a made-by note (as in CI); unmarked:
                                                   the committed copy lost the notes;
                                                   wrong-target: they name a target CI runs
R and C are regular expressions on a row's key (cells joined by ' / ') and a column name.
Exit 0 when the comparison's verdict is the one expected.
"""
import argparse
import re
import sys
from decimal import Decimal
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import report_compare  # noqa: E402
import report_parse as P  # noqa: E402
import report_rules as R  # noqa: E402


def find_row(rows, pattern):
    for r in rows:
        if re.search(pattern, " / ".join(map(str, r.key))):
            return r
    raise SystemExit("report_plant: no row matches %r" % pattern)


def shift_number(lines, row, column, how, report):
    """Move the first number of the cell by its tolerance (at) or one unit past it."""
    line = lines[row.line - 1]
    if row.table:
        parts = line.split("|")
        header_parts = [c.strip().lower() for c in _header_line(lines, row).split("|")]
        idx = next(i for i, h in enumerate(header_parts) if h and re.search(column, h))
        cell = parts[idx]
    else:
        idx, cell, parts = None, line, None
    m = P.NUM.search(P.DATE.sub(lambda d: "x" * len(d.group(0)), P.PROV.sub(
        lambda d: "x" * len(d.group(0)), cell)))
    if m is None:
        raise SystemExit("report_plant: no number in %r" % cell)
    u = Decimal(m.group(0).lstrip("+"))
    col = header_parts[idx] if row.table else None
    kind = R.kind_of(report, row.section, col, P.masked(cell), row.key)
    tol = R.tolerance(kind, u, u)
    delta = tol if how.endswith("at") else tol + R.unit(u)
    v = u + delta if how.startswith("+") else u - delta
    if delta.as_tuple().exponent >= u.as_tuple().exponent:
        v = v.quantize(u)
    cell = cell[:m.start()] + str(v) + cell[m.end():]
    print("planted: line %d %s number %s -> %s (kind %s, tolerance %s)" % (
        row.line, "col '%s'" % col if col else "", u, v, kind, tol))
    if row.table:
        parts[idx] = cell
        lines[row.line - 1] = "|".join(parts)
    else:
        lines[row.line - 1] = cell


def _header_line(lines, row):
    i = row.line - 1
    while i > 0 and lines[i - 1].lstrip().startswith("|"):
        i -= 1
    return lines[i]


def replace_text(lines, row, column, new):
    parts = lines[row.line - 1].split("|")
    header_parts = [c.strip().lower() for c in _header_line(lines, row).split("|")]
    idx = next(i for i, h in enumerate(header_parts) if h and re.search(column, h))
    print("planted: line %d col '%s' %r -> %r" % (row.line, header_parts[idx], parts[idx].strip(), new))
    parts[idx] = " %s " % new
    lines[row.line - 1] = "|".join(parts)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("report", choices=sorted(R.REPORTS))
    ap.add_argument("committed")
    ap.add_argument("--expect", choices=("pass", "fail"), required=True)
    ap.add_argument("--work", required=True)
    ap.add_argument("--row")
    ap.add_argument("--column", default=".")
    ap.add_argument("--shift", choices=("+at", "-at", "+past", "-past"))
    ap.add_argument("--text")
    ap.add_argument("--drop-row")
    ap.add_argument("--extra-row")
    ap.add_argument("--heavy", choices=("dropped", "unmarked", "wrong-target"))
    a = ap.parse_args(argv)
    text = Path(a.committed).read_text()
    rows = P.parse(text)
    com, reg = text.splitlines(), text.splitlines()
    if a.shift:
        shift_number(com, find_row(rows, a.row), a.column, a.shift, a.report)
    elif a.text is not None:
        replace_text(com, find_row(rows, a.row), a.column, a.text)
    elif a.drop_row:
        r = find_row(rows, a.drop_row)
        print("planted: regenerated side without line %d" % r.line)
        reg[r.line - 1] = None
    elif a.extra_row:
        r = find_row(rows, a.extra_row)
        first = reg[r.line - 1].split("|")
        first[1] = " %s-extra " % first[1].strip()
        print("planted: regenerated side with an extra row after line %d" % r.line)
        reg.insert(r.line, "|".join(first))  # after the row: line numbers above it hold
    elif a.heavy:
        heavy = [r for r in rows if r.provenance]
        if not heavy:
            raise SystemExit("report_plant: no row carries a made-by note")
        for r in heavy:
            reg[r.line - 1] = None
            if a.heavy == "unmarked":
                com[r.line - 1] = P.PROV.sub("rerun", com[r.line - 1])
            elif a.heavy == "wrong-target":
                com[r.line - 1] = P.PROV.sub(lambda m: P.provenance_note("structure-report",
                                                                          m.group(2)), com[r.line - 1])
        print("planted: %d made-by rows off the regenerated side%s" % (
            len(heavy), "" if a.heavy == "dropped" else ", committed notes " + a.heavy))
    else:
        raise SystemExit("report_plant: no case given")
    work = Path(a.work)
    work.mkdir(parents=True, exist_ok=True)
    (work / "committed.md").write_text("\n".join(com) + "\n")
    # a removed line goes, not blank: a blank line would end its table
    (work / "regenerated.md").write_text("\n".join(x for x in reg if x is not None) + "\n")
    rc = report_compare.main([a.report, str(work / "committed.md"), str(work / "regenerated.md")])
    got = "pass" if rc == 0 else "fail"
    print("%s: comparison %sed, expected to %s" % ("PASS" if got == a.expect else "FAIL", got, a.expect))
    return 0 if got == a.expect else 1


if __name__ == "__main__":
    sys.exit(main())
