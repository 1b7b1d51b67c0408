#!/usr/bin/env python3
"""The level gate catches what issue 32 says CI let through (flow/gate_func_levels.py): a
copy of char/ with one line of char/logic_levels.py damaged (a threshold moved either way, a
level between the limits read as the nearer rail) must make some case of the combinational
check and some case of the sequential one give the wrong verdict; the undamaged copy gives
every stated verdict. The cases are the 0.001 x VDD ones of tests/cases/func_levels, at tt."""
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from _verdict import check, done  # noqa: E402
import gate_func_levels as G  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "func_levels"
WORK = ROOT / "build" / "gate_cases" / "func_levels_damage"
NEAR = 0.001  # x VDD from a limit: the rows run here
ROWS = sorted(n for n, (side, f, _) in G.case_rows(CASES / "README.md").items()
              if abs(abs(f - (0.8 if side == "high" else 0.2)) - NEAR) < NEAR / 10)
DAMAGES = {  # name: (line, damaged line) of char/logic_levels.py
    "high-moved-down": ("HIGH_FRACTION = 0.8\n", "HIGH_FRACTION = 0.79\n"),
    "high-moved-up": ("HIGH_FRACTION = 0.8\n", "HIGH_FRACTION = 0.81\n"),
    "low-moved-up": ("LOW_FRACTION = 0.2\n", "LOW_FRACTION = 0.21\n"),
    "low-moved-down": ("LOW_FRACTION = 0.2\n", "LOW_FRACTION = 0.19\n"),
    "between-read-as-nearer": ("    return None\n", "    return 1 if volts > vdd / 2 else 0\n"),
}


def copy_of_char(name, damage=None):
    """build/.../<name>/char: char/*.py with the damage applied, flow/ beside it (the checks
    import flow/ from their parent folder)."""
    top = WORK / name
    shutil.rmtree(top, ignore_errors=True)
    (top / "char").mkdir(parents=True)
    for p in (ROOT / "char").glob("*.py"):
        shutil.copy(p, top / "char" / p.name)
    (top / "flow").symlink_to(ROOT / "flow")
    if damage:
        path = top / "char" / "logic_levels.py"
        text = path.read_text()
        check(text.count(damage[0]) == 1, "%s: the line to damage is there once" % name)
        path.write_text(text.replace(damage[0], damage[1]))
    return top / "char"


def wrong_verdicts(name, char):
    """The rows whose gate run exits 1 (the case's stated verdict not given)."""
    wrong = []
    for row in ROWS:
        p = subprocess.run([sys.executable, str(ROOT / "flow" / "gate_func_levels.py"), "--cases",
                            str(CASES), "--netlist", row, "--corner", "tt", "--work",
                            str(WORK / name / "run" / row), "--char", str(char)],
                           capture_output=True, text=True, cwd=ROOT)
        print("  %s %s: exit %d, %s" % (name, row, p.returncode,
                                       (p.stdout.strip().splitlines() or ["(no output)"])[-1]))
        check(p.returncode in (0, 1), "%s %s: a verdict, not an input error" % (name, row))
        if p.returncode == 1:
            wrong.append(row)
    return wrong


check(len(ROWS) == 8, "the 0.001 x VDD rows: both levels of both checks, at and past (%d)"
      % len(ROWS))
check(wrong_verdicts("undamaged", copy_of_char("undamaged")) == [],
      "the undamaged copy gives every stated verdict")
for name, damage in DAMAGES.items():
    wrong = wrong_verdicts(name, copy_of_char(name, damage))
    check(any(r.startswith("inv_") for r in wrong) and any(r.startswith("dffq_") for r in wrong),
          "%s is caught by the combinational and the sequential cases %s" % (name, wrong))
done()
