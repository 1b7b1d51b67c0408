#!/usr/bin/env python3
"""Run every check of the suite in parallel and end with 'N passed, N failed'.

Each check is a named command (from flow/checks.py); its output goes to
build/checks/<name>.log and its verdict is its exit code. Checks named report/* compare the
committed reports with what the other checks measured, and block/cells/* (with their planted
faults) read the block that block/routed routes, so they run after all the others.
"""
import argparse
import concurrent.futures as cf
import os
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402,F401  (exports PYTHON_EXE, FLOW_HOME, PDK_ROOT, PDK for the checks' shells)
import entry  # noqa: E402
import checks  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
# these read the other checks' results: the reports, the block that block/routed routes, and
# the independent simulation that indep/liberty/* writes
LATE = ("report/",) + checks.checks_block_cells.LATE + checks.checks_indep.LATE
# what the late phase reads is made by these; the longest single-thread checks, they start
# first so that on many cores the late phase does not wait on them (issue 42 made the
# independent simulation several times longer)
FIRST = ("block/routed", "indep/liberty/")


def run_one(name, cmd, logdir):
    t0 = time.time()
    log = logdir / (name.replace("/", "_") + ".log")
    with open(log, "w") as f:
        rc = subprocess.call(cmd, shell=True, cwd=ROOT, stdout=f, stderr=subprocess.STDOUT)
    return name, rc, time.time() - t0, log


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    ap.add_argument("--only", default="",
                    help="substring filter on check names (comma-separated: any of them)")
    ap.add_argument("--times", default="build/checks/stage_times.csv")
    a = ap.parse_args()
    if a.jobs < 1:
        raise entry.Error("--jobs %d: at least 1" % a.jobs)
    logdir = ROOT / "build" / "checks"
    entry.check(kit=True, outputs=[ROOT / a.times], scratch=[logdir])
    wanted = a.only.split(",")
    todo = [(n, c) for n, c in checks.all_checks() if any(w in n for w in wanted)]
    if not todo:
        raise entry.Error("no check matches --only %s" % a.only)
    logdir.mkdir(parents=True, exist_ok=True)
    passed = failed = 0
    rows = []
    late = [(n, c) for n, c in todo if n.startswith(LATE)]
    early = sorted((t for t in todo if t not in late), key=lambda t: not t[0].startswith(FIRST))
    for phase in (early, late):
        with cf.ThreadPoolExecutor(max_workers=a.jobs) as pool:
            futs = [pool.submit(run_one, n, c, logdir) for n, c in phase]
            for fut in cf.as_completed(futs):
                name, rc, dt, log = fut.result()
                verdict = "PASS" if rc == 0 else "FAIL"
                passed += rc == 0
                failed += rc != 0
                rows.append((name, verdict, dt))
                print("%s %-48s %6.1f s" % (verdict, name, dt), flush=True)
                if rc != 0:
                    print("  --- last lines of %s" % log)
                    for line in log.read_text(errors="replace").splitlines()[-15:]:
                        print("  | " + line)
    times = ROOT / a.times
    times.parent.mkdir(parents=True, exist_ok=True)
    with open(times.with_name(times.name + ".tmp"), "w") as f:
        f.write("check,verdict,seconds\n")
        for name, verdict, dt in sorted(rows):
            f.write("%s,%s,%.1f\n" % (name, verdict, dt))
    os.replace(f.name, times)
    print("%d passed, %d failed" % (passed, failed))
    return 0 if failed == 0 and passed > 0 else 1


if __name__ == "__main__":
    entry.run(main)
