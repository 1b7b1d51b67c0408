#!/usr/bin/env python3
"""Committed-Liberty gate (char/compare_liberty.py: every number equal at 4 significant
digits) at its limit: one number of a copy moved to the last 6-digit value that still prints
the same at 4 digits, and to the first that does not.

  gate_liberty_digits.py --cell C --table cell_rise --side up|down --expect pass|fail --work DIR

The number is entry 4,4 of the cell's first <table> group in the committed typ Liberty.
Placed: the written value rounds as intended ('%.4g' the same as the original's for pass,
different for fail). Past the limit the comparison must fail on that one number.
"""
import argparse
import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "char"))
import compare_liberty  # noqa: E402
import damage_liberty  # noqa: E402
import gate_cases  # noqa: E402

LIB = ROOT / "lib" / "yabis_typ_1p20V_25C.lib"


def edge(value, side):
    """(last 6-digit value with the same 4 digits as `value`, first one past it), walking up
    or down from the 4-digit rounding of value in steps of its 6th digit."""
    s = compare_liberty.sig4(repr(value))
    base = float(s)
    unit = 10.0 ** (math.floor(math.log10(abs(base))) - 3) if base else 1e-4  # 4th digit
    step = unit / 100 * (1 if side == "up" else -1)
    inside = base
    for k in range(1, 101):
        x = float('%.6g' % (base + k * step))
        if compare_liberty.sig4(repr(x)) != s:
            return inside, x
        inside = x
    raise ValueError("no 4-digit edge found from %r" % value)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--table", default="cell_rise")
    ap.add_argument("--side", required=True, choices=["up", "down"])
    ap.add_argument("--expect", required=True, choices=["pass", "fail"])
    ap.add_argument("--work", required=True)
    a = ap.parse_args()
    text = LIB.read_text()
    _, old, _ = damage_liberty.damage(text, a.cell, a.table, 0, 3, 3, factor=1.0)
    inside, past = edge(old, a.side)
    new_value = inside if a.expect == "pass" else past
    bad_text, _, new = damage_liberty.damage(text, a.cell, a.table, 0, 3, 3, value=new_value)
    bad = Path(a.work) / LIB.name
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(bad_text)
    same = compare_liberty.sig4(repr(new)) == compare_liberty.sig4(repr(old))
    print("%s %s[3][3]: %.6g -> %.6g (4 digits: %s -> %s)" % (
        a.cell, a.table, old, new, compare_liberty.sig4(repr(old)), compare_liberty.sig4(repr(new))))
    placed = new == new_value and same == (a.expect == "pass") and new != old
    rc, out = gate_cases.run([ROOT / "char" / "compare_liberty.py", LIB, bad])
    reason = "1 of " in out and "numbers differ at 4 significant digits" in out
    what = "%s %s %.6g -> %.6g" % (a.cell, a.table, old, new)
    return gate_cases.verdict(what, a.expect, rc, placed, reason)


if __name__ == "__main__":
    sys.exit(main())
