"""DRC gates (M1.b, M1.a, nmosi.b) at their limit and one grid step (5 nm) past it.

Each case damages a copy by flow/damage.py and runs the kit's DRC on it (flow/drc_limits.py):
at the limit zero errors, past it a failure naming that rule alone.
- M1.b, M1.a on yb_nand2_1's tap context: input B's island lies 0.195 um from the Y line
  and its Cont keeps M1.c/M1.c1 through a 20 nm move; the left tap's VSS rail has no Cont
  or Via1 under it.
- nmosi.b on yb_bbics_n: its Iso-PWell Activ sit 0.40 um inside the NWell hole, so an
  nBuLay edge at 1.24 um still lies 0.84 um into the NWell ring (nmosi.d 0.62). In
  yb_chains_iso and yb_ring_iso the nearest Activ is 1.31 um inside the hole: an edge at
  1.24 um would uncover the hole (damage.shrink_nbulay_to_enclosure refuses it).
"""

PY = "$PYTHON_EXE"
CASES = [("M1.b", "yb_nand2_1"), ("M1.a", "yb_nand2_1"), ("nmosi.b", "yb_bbics_n")]


def checks():
    """(name, shell command) pairs for flow/checks.py."""
    c = [("unit/flow/drc_limits_damage", "%s tests/flow/test_drc_limits_damage.py" % PY)]
    for rule, layout in CASES:
        for case in ("at-limit", "past-limit"):
            c.append(("gate/drc/%s/%s/%s" % (rule, case, layout),
                      "%s flow/drc_limits.py %s %s --layout %s" % (PY, rule, case, layout)))
    return c
