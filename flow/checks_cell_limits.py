"""Cell-level gates at their limit and just past it: slot fit, LEF pin, DC test, committed
Liberty digits (the independent Liberty check's tolerances: flow/checks_indep.py). Each case is a check: at the limit it must pass, past it the gate
must fail for the planted reason (flow/gate_cases.py)."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "flow"))
import dc_check  # noqa: E402
import drc_limit_rules  # noqa: E402

PY = "$PYTHON_EXE"
W = "build/gate_cases"


def grid_nm():
    """The smallest step past a geometric limit (the kit's grid; read when the checks are
    built, so that importing the suite needs no kit)."""
    return round(drc_limit_rules.grid_um() * 1000)


SLOT_STRUCTURE = "yb_chains_iso"
LEF_PIN = ("yb_inv_1", "A")
DC_CELL = "yb_fill_1"
DC_PAIRS = ("VDD,VSS", "VNW,VPW")
DC_MARGIN = 0.1  # the planted leak sits 10 % of the limit under and over it
DC_LEAKS = tuple((dc_check.LIMIT_A * 1e9 * (1 + m), expect) for m, expect in
                 ((-DC_MARGIN, "pass"), (DC_MARGIN, "fail")))  # nA


def slot_checks():
    s = SLOT_STRUCTURE
    return [("gate/slot/%s/%s+%dnm" % (s, side, nm),
             "%s flow/gate_slot.py --structure %s --side %s --over-nm %d --expect %s "
             "--work %s/slot/%s_%d" % (PY, s, side, nm, expect, W, side, nm))
            for side in ("width", "depth") for nm, expect in ((0, "pass"), (grid_nm(), "fail"))]


def lef_checks():
    cell, pin = LEF_PIN
    cmd = ("%s flow/gate_lef_pin.py --cell %s --pin %s --dx-nm %%d --dy-nm %%d --expect %%s "
           "--work %s/lef/%%s" % (PY, cell, pin, W))
    c = [("gate/lef-pin/%s/%s/on-shape" % (cell, pin), cmd % (0, 0, "pass", "on-shape"))]
    g = grid_nm()
    for dx, dy in ((g, 0), (-g, 0), (0, g), (0, -g)):
        axis, nm = ("x", dx) if dx else ("y", dy)
        tag = "%s%+dnm" % (axis, nm)
        c.append(("gate/lef-pin/%s/%s/%s" % (cell, pin, tag), cmd % (dx, dy, "fail", tag)))
    return c


def dc_checks():
    c = []
    for pair in DC_PAIRS:
        for leak, expect in DC_LEAKS:
            tag = "%s/%.1fnA" % (pair.replace(",", "-"), leak)
            c.append(("gate/dc/%s/%s" % (DC_CELL, tag),
                      "%s flow/gate_dc.py --cell %s --between %s --leak-na %.1f --expect %s "
                      "--work %s/dc/%s" % (PY, DC_CELL, pair, leak, expect, W,
                                           tag.replace("/", "_"))))
    return c


def liberty_digits_checks():
    return [("gate/liberty-4digits/yb_inv_1/%s-%s" % (side, "last-equal" if e == "pass" else
                                                      "first-different"),
             "%s flow/gate_liberty_digits.py --cell yb_inv_1 --side %s --expect %s "
             "--work %s/liberty/%s_%s" % (PY, side, e, W, side, e))
            for side in ("up", "down") for e in ("pass", "fail")]


def checks():
    """(name, shell command) pairs for flow/checks.py."""
    return ([("gate/unit/cell_limits", "%s tests/gates/test_cell_limits.py" % PY)] +
            slot_checks() + lef_checks() + dc_checks() +
            liberty_digits_checks())
