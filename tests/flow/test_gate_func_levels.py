#!/usr/bin/env python3
"""flow/gate_func_levels.py (issue 32): its case tables are whole (every netlist of a case
folder has a row, every row a netlist, each level inside or outside the limits as its
verdict says), and it reads the checks' LEVELS line and the reason of a failure right."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from _verdict import check, done  # noqa: E402
import gate_func_levels as G  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
FOLDERS = (ROOT / "tests" / "fixtures" / "c-r1-func-levels", ROOT / "tests" / "cases" / "func_levels")
HIGH, LOW = 0.8, 0.2  # the documented limits, typed out

for folder in FOLDERS:
    rows = G.case_rows(folder / "README.md")
    nets = {p.name for p in folder.glob("*.spice") if p.name != "dff_core.spice"}
    check(rows and set(rows) == nets, "%s: a row for every netlist and a netlist for every row "
          "(%d)" % (folder.name, len(rows)))
    wrong = [n for n, (side, f, expect) in rows.items()
             if (expect == "pass") != ((f > HIGH) if side == "high" else (f < LOW))]
    check(not wrong, "%s: each verdict is the side of its limit the level is on %s" % (
        folder.name, wrong))
    for side in ("high", "low"):
        kinds = {expect for _, (s, _, expect) in rows.items() if s == side}
        check(kinds == {"pass", "fail"}, "%s: the %s level has a case at and past its limit" % (
            folder.name, side))
own = G.case_rows(FOLDERS[1] / "README.md")
check({n.split("_")[0] for n in own} == {"inv", "dffq"},
      "the own cases cover the combinational (inv) and the sequential (dffq) check")
check(G.case_rows(FOLDERS[0] / "README.md")["inv_low_0p21.spice"] == ("low", 0.21, "fail"),
      "a row reads as side, fraction, verdict")

out = "Y=0.95 V\nLEVELS model 1: lowest 0.948000 V; model 0: highest none\n"
check(G.measured_level(out, "high") == 0.948 and G.measured_level(out, "low") is None,
      "the LEVELS line: the lowest 1, a side never asked for is none")
check(G.measured_level("PASS\n", "high") is None, "no LEVELS line: no level")
check(G.failed_on_levels("0 | -   Y=0.948 V undecided  FAIL\n1 | 0   Y=0.000 V\nFAIL x\n"),
      "func_check: an undecided row is the reason")
check(not G.failed_on_levels("0 | 0   Y=0.000 V, model 1  FAIL\n0 | -   Y=0.9 V undecided  FAIL\n"),
      "func_check: a wrong level beside an undecided one is another reason")
check(G.failed_on_levels("MISMATCH at 1 ns: model Q=1, netlist x (0.959 V, undecided)\n"),
      "seq_func_check: an undecided sample is the reason")
check(not G.failed_on_levels("MISMATCH at 1 ns: model Q=1, netlist 0 (0.000 V)\n"),
      "seq_func_check: a wrong sample is another reason")
check(not G.failed_on_levels("FAIL yb_dffq_1: 0 samples checked\n"), "no failing row: no reason")
done()
