#!/usr/bin/env python3
"""Re-simulation gate (char/resim_check.py, flip-flops char/seq_resim_check.py) at its limit.

  gate_resim.py --cell C --quantity cell_rise --offset +0.09 --expect pass
                [--arc N] [--section K] [--lib LIB] [--work DIR]

The checker first runs on the committed Liberty (it must pass): that gives the simulated
value `sim` of the quantity at the re-simulated point. A copy of the Liberty then gets that
table entry set to sim / (1 + offset), so that rel = (sim - table) / table = offset exactly.
--arc is the ordinal of the quantity's table group in the cell (char/damage_liberty.py);
--section the ordinal of the checker's arc section (seq_resim_check: 0 clk->Q, 1 clear).
The case is placed when the checker's printed table value is the written one and its
diff sits at the offset. Must pass: the checker passes. Must fail: the checker fails, on
this quantity alone.
"""
import argparse
import json
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "char"))
import damage_liberty  # noqa: E402
import gate_cases  # noqa: E402

B = ROOT / "build"
LIB = ROOT / "lib" / "yabis_typ_1p20V_25C.lib"
LINE = re.compile(r"^\s+(cell_rise|cell_fall|rise_transition|fall_transition)\s+table (\S+)"
                  r"\s+sim (\S+)\s+diff (\S+)%(.*)$")
PLACE_TOL = 1e-4  # the entry is written to 6 digits: rel lands within 1e-5 of the offset


def sections(out):
    """Checker output -> list (one per 'resim ...' header) of {quantity: (table, sim, failed)}."""
    secs = []
    for line in out.splitlines():
        if line.startswith("resim "):
            secs.append({})
            continue
        m = LINE.match(line)
        if m and secs:
            secs[-1][m.group(1)] = (float(m.group(2)), float(m.group(3)), "FAIL" in m.group(5))
    return secs


def target(sim, offset):
    """The table value that puts sim at rel = offset from it."""
    return sim / (1.0 + offset)


def checker(cell, lib, work):
    top = "ctx_" + cell
    spec = ROOT / "char" / "cells" / (cell + ".json")
    if "sequential" in json.loads(spec.read_text()):
        cmd = [ROOT / "char" / "seq_resim_check.py", "--spec", spec]
    else:
        cmd = [ROOT / "char" / "resim_check.py", "--cell", cell]
    return gate_cases.run(cmd + ["--lib", lib, "--netlist", B / "pex" / cell / (top + ".pex.spice"),
                                 "--subckt", top, "--corner", "tt", "--work", work])


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--quantity", required=True,
                    choices=["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
    ap.add_argument("--offset", type=float, required=True, help="rel, e.g. +0.09 or -0.11")
    ap.add_argument("--expect", required=True, choices=["pass", "fail"])
    ap.add_argument("--arc", type=int, default=0)
    ap.add_argument("--section", type=int, default=0)
    ap.add_argument("--lib", default=str(LIB))
    ap.add_argument("--work", required=True)
    a = ap.parse_args()
    work = Path(a.work)
    work.mkdir(parents=True, exist_ok=True)
    q = a.quantity
    what = "%s %s at %+.0f %% of its table" % (a.cell, q, 100 * a.offset)

    rc0, out0 = checker(a.cell, a.lib, work / "good")
    secs = sections(out0)
    if rc0 != 0 or len(secs) <= a.section or q not in secs[a.section]:
        print("the committed Liberty does not pass re-simulation: no case to make")
        return gate_cases.verdict(what, a.expect, 1, False)
    sim = secs[a.section][q][1]
    bad = work / Path(a.lib).name
    text, old, new = damage_liberty.damage(Path(a.lib).read_text(), a.cell, q, a.arc, 3, 3,
                                           value=target(sim, a.offset))
    bad.write_text(text)
    print("%s %s entry 4,4 of table group %d: %.6g -> %.6g (sim %.6g)" % (a.cell, q, a.arc, old,
                                                                         new, sim))
    rc, out = checker(a.cell, bad, work / "case")
    got = sections(out)
    row = got[a.section].get(q) if len(got) > a.section else None
    placed = (row is not None and row[0] == new and
              abs((row[1] - row[0]) / row[0] - a.offset) < PLACE_TOL)
    if row is not None:
        print("placed at rel %+.4f %% (asked %+.4f %%)" % (100 * (row[1] - row[0]) / row[0],
                                                         100 * a.offset))
    others = [k for s, sec in enumerate(got) for k, v in sec.items()
              if v[2] and not (s == a.section and k == q)]
    reason = row is not None and row[2] and not others
    return gate_cases.verdict(what, a.expect, rc, placed, reason)


if __name__ == "__main__":
    sys.exit(main())
