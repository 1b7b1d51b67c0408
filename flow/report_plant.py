#!/usr/bin/env python3
"""Planted cases for the report comparison: a copy of a committed report with one thing
changed, compared (flow/report_compare.py, run as the suite runs it) with the committed report
standing in for the regenerated one, or the other way round.

  report_plant.py REPORT COMMITTED.md --expect pass|fail|error --work DIR CASE...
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
        --block-run same|earlier|later|missing     (block) COMMITTED.md as the block report
                                                   beside a run summary stamped the same
                                                   minute, one earlier or later, or no report
                                                   (flow/report_block_run.py)
R and C are regular expressions on a row's key (cells joined by ' / ') and a column name.
Exit 0 when the comparison's verdict is the one expected (pass: exit 0; fail: exit 1, a problem
found; error: exit 2, an input missing) and the case proves itself (flow/report_plant_proof.py):
a shifted number read back sits exactly where its case says; a failure is one problem per
planted row, naming it, and nothing else.
"""
import argparse
import datetime
import json
import re
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import entry  # noqa: E402
import report_block_run  # noqa: E402
import report_compare  # noqa: E402
import report_parse as P  # noqa: E402
import report_plant_proof as proof  # noqa: E402
import report_rules as R  # noqa: E402

EXIT = {"pass": 0, "fail": entry.EXIT_FAILED, "error": entry.EXIT_ERROR}
# a target CI runs, named on the heavy rows of the wrong-target case: for the block the CI's
# own (block/routed is `make block` without BLOCK_KIT=1)
WRONG_TARGET = {"block": "block"}


def find_row(rows, pattern):
    for r in rows:
        if re.search(pattern, " / ".join(map(str, r.key))):
            return r
    raise SystemExit("report_plant: no row matches %r" % pattern)


def shift_number(lines, row, column, how, report):
    """Move the first number of the cell by its tolerance (at) or one unit past it; -> the
    column's header ('' on a prose line)."""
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
    return col or ""  # the planted column, read back by the proof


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


def run(script, *args):
    """Exit code of a flow script run as the suite runs it, its output passed on."""
    p = subprocess.run([sys.executable, str(HERE / script)] + [str(x) for x in args])
    return p.returncode


def block_run(a, text, work):
    """The block report beside a run summary of the same minute, one earlier or later, or gone."""
    date, design = report_block_run.stamp(text, a.committed)
    minutes = {"same": 0, "earlier": -1, "later": 1, "missing": 0}[a.block_run]
    t = datetime.datetime.strptime(date, "%Y-%m-%d %H:%M") + datetime.timedelta(minutes=minutes)
    (work / design).mkdir(parents=True, exist_ok=True)
    (work / design / "summary.json").write_text(json.dumps(
        {"date": t.strftime("%Y-%m-%d %H:%M"), "design": design}) + "\n")
    report = work / "block_check.md"
    if a.block_run == "missing":
        report.unlink(missing_ok=True)
    else:
        report.write_text(text)
    print("planted: %s %s, summary of %s" % (report, "absent" if a.block_run == "missing"
                                             else "of " + date, t.strftime("%Y-%m-%d %H:%M")))
    return run("report_block_run.py", report, "--block-dir", work)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("report", choices=sorted(R.REPORTS))
    ap.add_argument("committed")
    ap.add_argument("--expect", choices=sorted(EXIT), required=True)
    ap.add_argument("--work", required=True)
    ap.add_argument("--row")
    ap.add_argument("--column", default=".")
    ap.add_argument("--shift", choices=("+at", "-at", "+past", "-past"))
    ap.add_argument("--text")
    ap.add_argument("--drop-row")
    ap.add_argument("--extra-row")
    ap.add_argument("--heavy", choices=("dropped", "unmarked", "wrong-target"))
    ap.add_argument("--block-run", choices=("same", "earlier", "later", "missing"))
    a = ap.parse_args(argv)
    text = Path(a.committed).read_text()
    work = Path(a.work)
    work.mkdir(parents=True, exist_ok=True)
    if a.block_run:
        return verdict(a.expect, block_run(a, text, work), "")
    rows = P.parse(text)
    com, reg = text.splitlines(), text.splitlines()
    expected = []  # (line, text) of each problem the plant must cause, and no other
    position = None  # the shifted row's line
    if a.shift:
        position = find_row(rows, a.row).line
        column = shift_number(com, find_row(rows, a.row), a.column, a.shift, a.report)
    elif a.text is not None:
        r = find_row(rows, a.row)
        replace_text(com, r, a.column, a.text)
        expected.append((r.line, "text differs: committed '%s', regenerated" % P.masked(a.text)))
    elif a.drop_row:
        r = find_row(rows, a.drop_row)
        print("planted: regenerated side without line %d" % r.line)
        reg[r.line - 1] = None
        expected.append((r.line, "missing on the regenerated side (no 'made by"))
    elif a.extra_row:
        r = find_row(rows, a.extra_row)
        first = reg[r.line - 1].split("|")
        first[1] = " %s-extra " % first[1].strip()
        print("planted: regenerated side with an extra row after line %d" % r.line)
        reg.insert(r.line, "|".join(first))  # after the row: line numbers above it hold
        expected.append((r.line + 1, "regenerated, not in the committed report"))
    elif a.heavy:
        heavy = [r for r in rows if r.provenance]
        if not heavy:
            raise SystemExit("report_plant: no row carries a made-by note")
        wrong = WRONG_TARGET.get(a.report, "structure-report")
        for r in heavy:
            reg[r.line - 1] = None
            if a.heavy == "unmarked":
                com[r.line - 1] = P.PROV.sub("rerun", com[r.line - 1])
                expected.append((r.line, "missing on the regenerated side (no 'made by"))
            elif a.heavy == "wrong-target":
                com[r.line - 1] = P.PROV.sub(lambda m: P.provenance_note(wrong, m.group(2)),
                                             com[r.line - 1])
                expected.append((r.line, "`make %s` is not a heavy target" % wrong))
        print("planted: %d made-by rows off the regenerated side%s" % (
            len(heavy), "" if a.heavy == "dropped" else ", committed notes " + a.heavy))
    else:
        raise SystemExit("report_plant: no case given")
    com_text = "\n".join(com) + "\n"
    # a removed line goes, not blank: a blank line would end its table
    reg_text = "\n".join(x for x in reg if x is not None) + "\n"
    why = ""
    if position is not None:
        why = proof.position(a.report, reg_text, com_text, position, a.shift, column)
        _, kind, u, v, _ = proof.shifted(a.report, reg_text, com_text, position)
        if not why and a.shift.endswith("past"):
            expected.append((position, ": %s committed %s, regenerated %s (|diff| " % (kind, v, u)))
    (work / "committed.md").write_text(com_text)
    (work / "regenerated.md").write_text(reg_text)
    rc = run("report_compare.py", a.report, work / "committed.md", work / "regenerated.md")
    problems, notes, _ = report_compare.compare(a.report, com_text, reg_text)
    if not why and a.expect == "fail":
        why = proof.one_each(problems, expected)
    if not why and a.heavy == "dropped" and len(notes) != sum(1 for r in rows if r.provenance):
        why = "%d heavy-only notes for %d made-by rows" % (len(notes), sum(1 for r in rows if r.provenance))
    return verdict(a.expect, rc, why)


def verdict(expect, rc, why):
    """0 if the exit code is the one expected and the case proved itself."""
    got = {v: k for k, v in EXIT.items()}.get(rc, "exit %d" % rc)
    if why:
        print("planted case refused: " + why)
    ok = got == expect and not why
    print("%s: comparison %s, expected %s%s" % ("PASS" if ok else "FAIL", got, expect,
                                                "" if not why else " (case refused)"))
    return 0 if ok else 1


if __name__ == "__main__":
    entry.run(main)
