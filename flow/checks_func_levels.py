"""The functional checks' logic levels at their limits (issue 32). sim/<cell>/tt|ss read an
output as 1 above 0.8 x VDD and 0 below 0.2 x VDD (char/logic_levels.py), combinational
(char/func_check.py) and sequential (char/seq_func_check.py) alike.

gate/func-levels/<set>/<netlist>/<corner>: each row of a case table, at tt and ss
(flow/gate_func_levels.py): the combinational and the sequential check, high and low level,
0.001 x VDD inside (must pass) and outside (must fail, undecided); the issue's own case
(0.01 x VDD, the inverter) and its sequential twins. fault/func-levels/logic_levels-damage:
a moved threshold or a level between them read as a rail must be caught by both checks' cases.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import gate_func_levels  # noqa: E402

PY = "$PYTHON_EXE"
W = "build/gate_cases/func_levels"
CORNERS = ("tt", "ss")  # the corners sim/<cell>/* run at
SETS = {  # check-name part: case folder
    "case-c-r1-func-levels": "tests/fixtures/c-r1-func-levels",
    "own": "tests/cases/func_levels",
}
KIND = {"inv": "combinational", "dffq": "sequential"}


def case_checks(tag, folder):
    c = []
    for netlist in sorted(gate_func_levels.case_rows(ROOT / folder / "README.md")):
        stem = netlist[:-len(".spice")]
        part = tag if tag != "own" else KIND[stem.split("_")[0]]
        for corner in CORNERS:
            c.append(("gate/func-levels/%s/%s/%s" % (part, stem, corner),
                      "%s flow/gate_func_levels.py --cases %s --netlist %s --corner %s "
                      "--work %s/%s_%s_%s" % (PY, folder, netlist, corner, W, tag, stem, corner)))
    return c


def checks():
    """(name, shell command) pairs for flow/checks.py."""
    c = [("unit/flow/gate_func_levels", "%s tests/flow/test_gate_func_levels.py" % PY),
         ("fault/func-levels/logic_levels-damage",
          "%s tests/flow/test_func_levels_damage.py" % PY)]
    for tag, folder in SETS.items():
        c += case_checks(tag, folder)
    return c
