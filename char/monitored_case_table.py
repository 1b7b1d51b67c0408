#!/usr/bin/env python3
"""The table of a sensor case's rows as measured (char/monitored_case.py --json, one per row):
reports/sensor/slow_supply.csv, which README and GAPS.md cite and the suite's row checks
compare against (monitored_case.py --documented).

  monitored_case_table.py --out reports/sensor/slow_supply.csv ROW1.json ROW2.json ...
  monitored_case_table.py --check-gaps GAPS.md --table reports/sensor/slow_supply.csv

The second form is the table's claim check: a row that misses its target must have its line in
GAPS.md (a row whose "where measured" names the table), and a table without a miss must not
keep one. Exit 1 when they disagree.

Columns: row, side, corner, temp_c, vdd_v, victim, target (the case's flag_expected), ipk_ua
(bisected on this extraction), flag (latched or missed), response_ns (first crossing of
VDD/2, even when the flag did not stay), well_step_mv.
"""
import argparse
import csv
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common as C  # noqa: E402  (it puts flow/ on the path)
import gaps  # noqa: E402

COLUMNS = ["row", "side", "corner", "temp_c", "vdd_v", "victim", "target", "ipk_ua", "flag",
           "response_ns", "well_step_mv"]


def table_row(j):
    return {"row": j["row"], "side": j["side"], "corner": j["corner"], "temp_c": j["temp_c"],
            "vdd_v": "%.2f" % j["vdd_v"], "victim": j["victim"], "target": j["flag_expected"],
            "ipk_ua": "%.2f" % j["ipk_ua"], "flag": "latched" if j["latched"] else "missed",
            "response_ns": "" if j["response_ns"] is None else "%.2f" % j["response_ns"],
            "well_step_mv": "%.1f" % j["well_step_mv"]}


def gaps_agree(table_rows, gaps_rows, table_name):
    """(ok, what): GAPS.md holds a row naming the table exactly when a row misses its target."""
    missed = [r["row"] for r in table_rows if r["flag"] != r["target"]]
    listed = [g[0] for g in gaps_rows if table_name in g[3]]
    ok = bool(missed) == bool(listed)
    return ok, ("rows missing their target: %s; GAPS.md rows naming %s: %s"
                % (", ".join(missed) or "none", table_name, "; ".join(listed) or "none"))


def check_gaps(a):
    C.entry.check(files=[("GAPS list", a.check_gaps), ("table", a.table)])
    try:
        g = gaps.rows(open(a.check_gaps).read())
    except ValueError as e:
        raise C.entry.Error("%s: %s" % (a.check_gaps, e))
    ok, what = gaps_agree(list(csv.DictReader(open(a.table))), g, os.path.basename(a.table))
    print("%s: %s" % ("PASS" if ok else "FAIL", what))
    return 0 if ok else 1


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawTextHelpFormatter)
    ap.add_argument("--out")
    ap.add_argument("--check-gaps", help="GAPS.md to check against --table")
    ap.add_argument("--table")
    ap.add_argument("runs", nargs="*", help="monitored_case.py --json files, one per row")
    a = ap.parse_args()
    if a.check_gaps:
        return check_gaps(a)
    if not a.out or not a.runs:
        raise C.entry.Error("give --out and the row results, or --check-gaps with --table")
    C.entry.check(files=[("row result", j) for j in a.runs], outputs=[a.out])
    rows = sorted((table_row(json.load(open(j))) for j in a.runs), key=lambda r: r["row"])
    if len({r["row"] for r in rows}) != len(rows):
        raise C.entry.Error("two results of one row among %s" % " ".join(a.runs))
    with open(a.out, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=COLUMNS, lineterminator="\n")
        w.writeheader()
        w.writerows(rows)
    print("wrote %s (%d rows, %d latched)" % (a.out, len(rows), sum(r["flag"] == "latched" for r in rows)))
    return 0


if __name__ == "__main__":
    C.entry.run(main)
