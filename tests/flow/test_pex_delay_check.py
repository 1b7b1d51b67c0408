#!/usr/bin/env python3
"""flow/pex_delay_check.py (issue 31): the ratios of one cell's characterisations, extracted
over device-only, read at the lightest entry of every arc's cell_rise and cell_fall and every
input pin's rise and fall capacitance; each kind at its limit (1 + MIN_SLOWDOWN) passes and
just under it fails; two cells, or an arc the device-only run lacks, are refused."""
import copy
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from _verdict import check, raises, done  # noqa: E402
import pex_delay_check as D  # noqa: E402

JUST_UNDER = 1 - 1e-9


def table(lightest, rest=9.0):
    t = [[rest] * 7 for _ in range(7)]
    t[0][0] = lightest
    return t


def cell(rise, fall, cap_r, cap_f, name="yb_c"):
    return {"cell": name, "inputs": ["A"],
            "arcs": [{"from": "A", "side_states": [{"B": 0}],
                      "tables": {"cell_rise": table(rise), "cell_fall": table(fall)}}],
            "pins": {"A": {"rise_capacitance": cap_r, "fall_capacitance": cap_f}}}


DEV = cell(0.05, 0.04, 0.005, 0.004)
AT = 1 + D.MIN_SLOWDOWN


def run(ext):
    return D.verdict(D.ratios(ext, DEV))[1]


check(run(cell(0.05 * AT, 0.04 * AT, 0.005 * AT, 0.004 * AT)) == 0,
      "every delay and capacitance at the limit passes")
check(D.verdict(D.ratios(DEV, DEV))[1] == 4, "a netlist without parasitics: all 4 ratios of 1 fail")
for k, what in enumerate(("cell_rise", "cell_fall", "rise_capacitance", "fall_capacitance")):
    v = [0.05 * AT, 0.04 * AT, 0.005 * AT, 0.004 * AT]
    v[k] *= JUST_UNDER
    check(run(cell(*v)) == 1, "%s just under the limit fails, alone" % what)
rows = D.ratios(cell(0.06, 0.05, 0.006, 0.005), DEV)
check([r[0].split()[-1] for r in rows] == ["cell_rise", "cell_fall", "rise_capacitance",
                                          "fall_capacitance"] and rows[0][1:] == (0.06, 0.05),
      "the lightest entry [0][0] is read, not another")
raises(lambda: D.ratios(cell(1, 1, 1, 1, name="yb_other"), DEV), "two cells are refused")
other_arc = copy.deepcopy(DEV)
other_arc["arcs"][0]["side_states"] = [{"B": 1}]
raises(lambda: D.ratios(DEV, other_arc), "an arc the device-only run lacks is refused")
done()
