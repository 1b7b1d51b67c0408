#!/usr/bin/env python3
"""Every entry point stands on its own: a wrong kit or bad input gives one line on stderr
('<script>: error: ...' naming what is wrong), a non-zero exit, no traceback, and leaves no
output behind (tests/flow/entry_cases.py lists the cases; none runs a tool for long).

  test_entry_points.py --entry NAME [--work DIR]   every case of one entry point
  test_entry_points.py --plant KIND [--work DIR]   the judge on a planted script: exit 0 when
        it rejects a fault (traceback, two-lines, silent, exit-zero, leftover, wrong-error) or
        accepts a script at the limit (one-line: exit 2, one line, nothing left; exit-one)
  test_entry_points.py --list                      the entry point names
"""
import argparse
import glob
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "flow"))
import entry  # noqa: E402
import entry_cases  # noqa: E402

ERROR_LINE = re.compile(r"^\S+: error: ")


def fixtures(tmp):
    """The case folder's inputs (see entry_cases), made fresh."""
    if tmp.exists():
        shutil.rmtree(tmp)
    tmp.mkdir(parents=True)
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("yb_t")
    top.shapes(ly.layer(8, 0)).insert(db.Box(0, 0, 480, 3780))  # Metal1
    ly.write(str(tmp / "tiny.gds"))
    (tmp / "tiny.spice").write_text(".subckt yb_t A Y VDD VSS VNW VPW\n.ends\n")
    (tmp / "afile").write_text("a regular file: no folder can be made under it\n")
    (tmp / "nokit").mkdir()
    return {"py": sys.executable, "tmp": str(tmp), "gds": str(tmp / "tiny.gds"),
            "net": str(tmp / "tiny.spice"), "file": str(tmp / "afile"),
            "nokit": str(tmp / "nokit"), "new": str(tmp / "new")}


def judge(rc, out, err, pattern, leftovers):
    """Problems with one run (empty: the contract holds)."""
    problems = []
    if rc != entry.EXIT_ERROR:
        # exit 1 is a check's "fault found"; bad input must never read as a verdict
        problems.append("exit %d, not %d" % (rc, entry.EXIT_ERROR))
    if "Traceback" in out + err:
        problems.append("a traceback")
    lines = [ln for ln in err.splitlines() if ln.strip()]
    if len(lines) != 1:
        problems.append("%d lines on stderr, not one" % len(lines))
    elif not ERROR_LINE.match(lines[0]):
        problems.append("the line is not '<script>: error: ...'")
    elif not re.search(pattern, lines[0]):
        problems.append("the line does not say /%s/" % pattern)
    if leftovers:
        problems.append("left behind: " + ", ".join(leftovers))
    return problems


def run_case(ph, case):
    kind, command, env_over, pattern = case[:4]
    absent = ["{new}"] + list(case[4] if len(case) > 4 else [])
    env = dict(os.environ)
    for k, v in env_over.items():
        if k == "@file":  # a regular file standing where a folder is wanted
            Path(v.format(**ph)).parent.mkdir(parents=True, exist_ok=True)
            Path(v.format(**ph)).write_text("")
        else:
            env[k] = v.format(**ph)
    argv = [a.format(**ph) for a in command]
    p = subprocess.run(argv, cwd=ROOT, env=env, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    left = [g for a in absent for g in glob.glob(a.format(**ph))]
    return argv, p, judge(p.returncode, p.stdout, p.stderr, pattern, left)


def run_entry(name, work):
    ph = fixtures(work)
    bad = 0
    kinds = set()
    for case in entry_cases.ENTRIES[name]:
        argv, p, problems = run_case(ph, case)
        env = " ".join("%s=%s" % (k, v.format(**ph)) for k, v in case[2].items())
        last = (p.stderr.strip().splitlines() or ["(nothing on stderr)"])[-1]
        print("%s %-26s %s" % ("ok  " if not problems else "BAD ", case[0],
                               " ".join(filter(None, [env, " ".join(argv)]))))
        print("       exit %d: %s" % (p.returncode, last))
        if problems:
            bad += 1
            print("       " + "; ".join(problems))
            for ln in (p.stdout + p.stderr).strip().splitlines()[-12:]:
                print("       | " + ln)
        kinds.add(case[0])
    n = len(entry_cases.ENTRIES[name])
    print("entry %s: %d of %d cases %s (%s)" % (name, n - bad, n, "hold" if not bad else "FAIL",
                                                  ", ".join(sorted(kinds))))
    return 1 if bad else 0


# Planted scripts: each breaks the contract in one way (or keeps it exactly, at the limit).
PLANTS = {
    "traceback": ("raise ValueError('boom')", False),
    "two-lines": ("sys.stderr.write('p: error: one\\np: error: two\\n'); sys.exit(2)", False),
    "silent": ("sys.exit(2)", False),
    "exit-zero": ("sys.stderr.write('p: error: bad input\\n'); sys.exit(0)", False),
    "leftover": ("os.makedirs(os.path.dirname(OUT)); open(OUT, 'w').write('half'); "
                 "sys.stderr.write('p: error: bad input\\n'); sys.exit(2)", False),
    "wrong-error": ("sys.stderr.write('p: error: something else\\n'); sys.exit(2)", False),
    "one-line": ("sys.stderr.write('p: error: bad input\\n'); sys.exit(2)", True),
    "exit-one": ("sys.stderr.write('p: error: bad input\\n'); sys.exit(1)", False),
}


def run_plant(kind, work):
    ph = fixtures(work)
    body, accept = PLANTS[kind]
    script = Path(ph["tmp"]) / ("plant_%s.py" % kind)
    script.write_text("import os, sys\nOUT = sys.argv[1]\n%s\n" % body)
    case = ("planted " + kind, ["{py}", str(script), "{new}/out.txt"], {}, r"bad input")
    _, p, problems = run_case(ph, case)
    verdict = "accepted" if not problems else "rejected (%s)" % "; ".join(problems)
    ok = (not problems) == accept
    print("plant %s: the judge %s; %s" % (kind, verdict,
                                          "as it must" if ok else "WRONG: the judge is blind"))
    return 0 if ok else 1


def main():
    ap = argparse.ArgumentParser(description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    g = ap.add_mutually_exclusive_group(required=True)
    g.add_argument("--entry", choices=sorted(entry_cases.ENTRIES))
    g.add_argument("--plant", choices=sorted(PLANTS))
    g.add_argument("--list", action="store_true")
    ap.add_argument("--work", default=None, help="case folder (default build/entry_points/NAME)")
    a = ap.parse_args()
    if a.list:
        print("\n".join(sorted(entry_cases.ENTRIES)))
        return 0
    name = a.entry or "plant_" + a.plant
    work = Path(a.work or ROOT / "build" / "entry_points" / name).resolve()
    return run_entry(a.entry, work) if a.entry else run_plant(a.plant, work)


if __name__ == "__main__":
    sys.exit(main())
