#!/usr/bin/env python3
"""The list of figures not yet met (GAPS.md): print it, count its rows, or refuse a release.

  gaps.py [--gaps GAPS.md]             print the list and its row count (exit 0)
  gaps.py [--gaps GAPS.md] --release   exit 1 with the list while it holds a row

A row is a line of the table after its header and separator; a GAPS.md without the table is an
error (exit 2), so a broken file can never pass for an empty list.
"""
import argparse
import sys
from pathlib import Path

HEADER = ("what", "target", "measured now", "where measured")


def cells(line):
    return [c.strip() for c in line.strip().strip("|").split("|")]


def rows(text):
    """The table rows of GAPS.md (each a list of four cells)."""
    lines = [ln for ln in text.splitlines() if ln.strip().startswith("|")]
    if len(lines) < 2 or tuple(cells(lines[0])) != HEADER:
        raise ValueError("no table headed | %s | found" % " | ".join(HEADER))
    body = [cells(ln) for ln in lines[2:]]
    for r in body:
        if len(r) != len(HEADER) or not all(r):
            raise ValueError("row with an empty or missing cell: | %s |" % " | ".join(r))
    return body


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawTextHelpFormatter)
    ap.add_argument("--gaps", default=str(Path(__file__).resolve().parent.parent / "GAPS.md"))
    ap.add_argument("--release", action="store_true")
    a = ap.parse_args()
    try:
        body = rows(Path(a.gaps).read_text())
    except (OSError, ValueError) as e:
        print("gaps.py: error: %s: %s" % (a.gaps, e), file=sys.stderr)
        return 2
    print("GAPS.md: %d figure(s) not yet met" % len(body))
    for what, target, now, where in body:
        print("  - %s: target %s; now %s (%s)" % (what, target, now, where))
    if a.release and body:
        print("release refused: GAPS.md holds %d row(s)" % len(body))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
