#!/usr/bin/env python3
"""DRC one cell with the kit's run_drc.py and count violations per rule.

Extra rules stay ON (never --disable_extra_rules: it skips NW.*, pSD.*, Cnt.f,
M1.c1/d, nmosi.*, LU.a). Density is off: a lone cell always fails fill rules.
The verdict comes from the *_full.lyrdb, not the tool's exit code; a missing
lyrdb is a failure (a crashed tool must not pass).
"""
import argparse
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import flowenv  # noqa: E402  (sets PDK=ihp-sg13g2)
import entry  # noqa: E402


def count_items(lyrdb):
    """Number of <item> entries per rule category (klayout.rdb)."""
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("drc")
    db.load(str(lyrdb))
    names = {}

    def walk(cat, prefix=""):
        names[cat.rdb_id()] = prefix + cat.name()
        for sub in cat.each_sub_category():
            walk(sub, names[cat.rdb_id()] + ".")

    for cat in db.each_category():
        walk(cat)
    per_rule = {}
    for item in db.each_item():
        name = names.get(item.category_id(), "?%d" % item.category_id())
        per_rule[name] = per_rule.get(name, 0) + 1
    return per_rule


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--run-dir", required=True)
    ap.add_argument("--mp", type=int, default=None,
                    help="passed to run_drc.py --mp (parts run in parallel)")
    ap.add_argument("--threads", type=int, default=1,
                    help="KLayout threads (run_drc.py --density_thr, which sets them for every "
                         "deck); default 1, see below")
    a = ap.parse_args()
    entry.check(kit=True, files=[("GDS", a.gds)], outputs=[a.run_dir], gds_cells=[(a.gds, [a.top])])

    cmd_base = [flowenv.PYTHON, str(flowenv.KLAYOUT_TECH / "drc" / "run_drc.py"),
                "--path=" + str(Path(a.gds).resolve()), "--topcell=" + a.top, "--no_density",
                "--density_thr=%d" % a.threads]
    # One thread: KLayout 0.30.8's deep-mode thread pool dies with SIGSEGV (a std::set insert
    # in CompoundRegionProcessingOperationNode::processed, crash log) on the routed block,
    # four runs in a row on a loaded 8-core machine; with one thread the block takes the
    # same 40 s and the abutment array 90 s instead of 78 s.
    if a.mp:
        cmd_base.append("--mp=%d" % a.mp)
    # KLayout 0.30 sometimes dies (SIGSEGV) inside the kit's deck and leaves no report: that
    # run has no verdict, so it is run once more. A run that writes its report is final.
    for attempt in (1, 2):
        run = flowenv.fresh_dir(a.run_dir)
        cmd = cmd_base + ["--run_dir=" + str(run)]
        t0 = time.time()
        with open(run / "run_drc.out", "w") as log:
            rc = subprocess.call(cmd, stdout=log, stderr=subprocess.STDOUT,
                                 env=flowenv.tool_env(), cwd=run)
        dt = time.time() - t0
        dbs = sorted(run.glob("*_full.lyrdb"))
        if len(dbs) == 1 or attempt == 2:
            break
        print("DRC %s: no report (tool exit %d), running again" % (a.top, rc))

    result = {"top": a.top, "gds": str(Path(a.gds).resolve()),
              "tool_exit": rc, "seconds": round(dt, 2), "attempts": attempt}
    if len(dbs) != 1:
        result.update(errors_total=None, per_rule={},
                      error="expected one *_full.lyrdb, found %d" % len(dbs))
        flowenv.write_json(run / "drc_result.json", result)
        # no report: the tool made no verdict, so this is an error, never a found fault
        print("DRC %s: ERROR (no result database; see %s)" % (a.top, run / "run_drc.out"))
        return entry.EXIT_ERROR
    per_rule = count_items(dbs[0])
    total = sum(per_rule.values())
    result.update(errors_total=total, per_rule=per_rule, lyrdb=str(dbs[0]))
    flowenv.write_json(run / "drc_result.json", result)
    detail = "" if not total else " (" + ", ".join(
        "%s:%d" % kv for kv in sorted(per_rule.items())) + ")"
    print("DRC %s: %d errors%s" % (a.top, total, detail))
    return 0 if total == 0 else 1


if __name__ == "__main__":
    entry.run(main)
