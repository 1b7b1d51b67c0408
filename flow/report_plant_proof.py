"""What a planted report case must show before its verdict counts (flow/report_plant.py).

A case that must fail counts only if the comparison fails for the planted change alone: one
problem per planted row, each naming that row (its line) and what was planted; a plant that
broke the table ("columns differ", a key changed) fails for the wrong reason and is refused.
A shifted number must sit where its case says, read back from the written report: committed
+- tolerance exactly (at) or one printed unit more (past), at the same printed resolution.
Each function returns '' when the case holds, else why not.
"""
import report_parse as P
import report_rules as R

UNCHANGED = "no number changed"


def row_at(text, line):
    for r in P.parse(text):
        if r.line == line:
            return r
    return None


def shifted(report, before, after, line):
    """-> (why not, kind, u, v, tolerance): the one number of the row at `line` that differs
    between two reports, everything else of the row equal."""
    a, b = row_at(before, line), row_at(after, line)
    if a is None or b is None or a.key != b.key or a.section != b.section:
        return "the plant changed the row at line %d (%s -> %s)" % (
            line, a and a.key, b and b.key), None, None, None, None
    if [c.column for c in a.cells] != [c.column for c in b.cells]:
        return "the plant changed the columns of line %d" % line, None, None, None, None
    diffs = []
    for x, y in zip(a.cells, b.cells):
        if x.mask != y.mask or len(x.numbers) != len(y.numbers):
            return "the plant changed the text of line %d col '%s' (%r -> %r)" % (
                line, x.column, x.mask, y.mask), None, None, None, None
        diffs += [(x, u, v) for u, v in zip(x.numbers, y.numbers) if u != v]
    if len(diffs) != 1:
        return (UNCHANGED if not diffs else "%d numbers of line %d changed, not one" % (
            len(diffs), line)), None, None, None, None
    x, u, v = diffs[0]
    kind = R.kind_of(report, a.section, x.column if a.table else None, x.mask, a.key)
    return "", kind, u, v, R.tolerance(kind, u, v)


def position(report, before, after, line, how, column=""):
    """'' if the number changed at `line` sits at committed +- tolerance (how '+at', '-at') or
    one printed unit past it ('+past', '-past'), read back from the two texts. An exact
    number's tolerance is 0: at its limit it is unchanged (its first number in `column`, the
    planted column's header, '' for a prose line)."""
    why, kind, u, v, tol = shifted(report, before, after, line)
    if why == UNCHANGED and how.endswith("at"):
        return _exact_kept(report, after, line, column)
    if why:
        return why
    want = tol if how.endswith("at") else tol + R.unit(u)
    want = want if how.startswith("+") else -want
    if R.unit(v) != R.unit(u):
        return "line %d: %s printed at another resolution than %s" % (line, v, u)
    if v - u != want:
        return "line %d: %s number %s -> %s moved %s, the case %s needs %s (tolerance %s)" % (
            line, kind, u, v, v - u, how, want, tol)
    return ""


def _exact_kept(report, text, line, column):
    r = row_at(text, line)
    cells = [c for c in r.cells if c.column == (column or "")]
    if len(cells) != 1 or not cells[0].numbers:
        return "line %d: no number in col '%s' to keep" % (line, column)
    c = cells[0]
    kind = R.kind_of(report, r.section, c.column if r.table else None, c.mask, r.key)
    if R.tolerance(kind, c.numbers[0], c.numbers[0]) != 0:
        return "line %d col '%s': %s number %s unchanged, not at its tolerance %s" % (
            line, column, kind, c.numbers[0], R.tolerance(kind, c.numbers[0], c.numbers[0]))
    return ""


def one_each(problems, expected):
    """'' if problems are exactly one per (line, text) expected, each starting with that line
    and holding that text."""
    if len(problems) != len(expected):
        return "%d problems for %d planted rows: %s" % (len(problems), len(expected), problems[:3])
    for line, text in expected:
        hits = [p for p in problems if p.startswith("line %d [" % line) and text in p]
        if len(hits) != 1:
            return "no one problem names line %d with %r (problems: %s)" % (line, text, problems[:3])
    return ""
