"""Read a markdown report into rows whose numbers can be compared one by one.

A row is a table row (keyed by its section, its table's header and the cells of its key
columns) or a prose/bullet line holding a number (keyed by its section and its text with the
numbers masked). Each row keeps its cells as (column, mask, numbers): the text with every
number replaced by '#', and the numbers as Decimals, so 3.50 and 3.5 differ in resolution
only. Dates and times are masked as text (they say when, not what); a provenance note
"made by `make TARGET` on YYYY-MM-DD" is kept apart as the row's provenance.
"""
import re
from collections import namedtuple
from decimal import Decimal

# a number starts after no letter, digit, '_' or '.': yb_inv_1, M1.b, sg13g2 hold none
NUM = re.compile(r"(?<![\w.])[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")
DATE = re.compile(r"\d{4}-\d{2}-\d{2}(?:[ T]\d{2}:\d{2}(?::\d{2})?)?")
PROV = re.compile(r"made by `make ([^`]+)` on (\d{4}-\d{2}-\d{2})")
# columns that name a row rather than measure it
KEY_COLUMNS = {"structure", "corner", "t (°c)", "t (c)", "side", "sensor", "quantity",
               "check", "cell", "stage"}
MADE_BY_COLUMN = "in ci"  # provenance column: 'rerun' or a made-by note, never compared

Cell = namedtuple("Cell", "column mask numbers")
Row = namedtuple("Row", "section table key cells provenance line")


def provenance_note(target, date):
    """The note a report writer puts on a row only a heavy target makes."""
    return "made by `make %s` on %s" % (target, date)


def split_numbers(text):
    """-> (mask, [Decimal]) with dates masked as text and provenance notes as <made-by>."""
    text = PROV.sub("<made-by>", text)
    text = DATE.sub("<date>", text)
    nums = [Decimal(m.group(0).lstrip("+")) for m in NUM.finditer(text)]
    return NUM.sub("#", text).strip(), nums


def masked(text):
    return split_numbers(text)[0]


def _cells(line):
    return [c.strip() for c in line.strip().strip("|").split("|")]


def _is_separator(line):
    return bool(re.fullmatch(r"\|?\s*:?-{3,}:?\s*(\|\s*:?-{3,}:?\s*)*\|?", line.strip()))


def parse(text):
    """All rows of a report, in order."""
    rows, seen = [], {}
    section = ""
    lines = text.splitlines()
    i = 0

    def add(table, key, cells, provenance, lineno):
        k = (section, table, key)
        n = seen.get(k, 0)
        seen[k] = n + 1
        rows.append(Row(section, table, key + ((n,) if n else ()), cells, provenance, lineno))

    while i < len(lines):
        line = lines[i]
        if line.startswith("#"):
            section = masked(line.lstrip("#").strip())
            mask, nums = split_numbers(line)
            if nums:
                add("", ("<heading>", mask), [Cell("", mask, nums)], None, i + 1)
            i += 1
            continue
        if line.lstrip().startswith("|") and i + 1 < len(lines) and _is_separator(lines[i + 1]):
            header = _cells(line)
            names = [h.lower() for h in header]
            table = " | ".join(masked(h) for h in header)
            keys = [j for j, h in enumerate(names) if h in KEY_COLUMNS] or [0]
            hmask, hnums = split_numbers(line)
            if hnums:
                add(table, ("<header>",), [Cell("", hmask, hnums)], None, i + 1)
            i += 2
            while i < len(lines) and lines[i].lstrip().startswith("|"):
                cells = _cells(lines[i])
                prov = PROV.search(lines[i])
                key = tuple(cells[j] if j < len(cells) else "" for j in keys)
                vals = [Cell(names[j] if j < len(names) else "#%d" % j, *split_numbers(c))
                        for j, c in enumerate(cells) if j not in keys
                        and (j >= len(names) or names[j] != MADE_BY_COLUMN)]
                add(table, key, vals, prov.groups() if prov else None, i + 1)
                i += 1
            continue
        mask, nums = split_numbers(line)
        if nums:
            prov = PROV.search(line)
            add("", (mask,), [Cell("", mask, nums)], prov.groups() if prov else None, i + 1)
        i += 1
    return rows
