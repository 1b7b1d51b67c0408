"""The routed block's timing spec against what the flow writes, and its planted changes.

The live compare runs inside block/routed (flow/block/run.py step 6: the run fails on any
value of its own outputs that differs from flow/block/timing_spec.yaml), so it never races
a parallel check. The checks here run the same compare (flow/block/spec_check.py) on
tests/cases/block/spec_run/, a copy of what a block run wrote (refresh it from
build/block/yb_block/spec/ after a deliberate spec change): unchanged it must pass; moved by
the compare's tolerance it must pass; moved one written digit further, or with the slow and
fast SPEFs swapped, it must fail on the planted value alone (flow/block/spec_plant.py).
"""
PY = "$PYTHON_EXE"
W = "build/planted/spec"
FIXTURE = "tests/cases/block/spec_run"


def checks():
    """(name, shell command) pairs for flow/checks.py."""
    c = [("unit/block_timing_spec", "%s flow/block/test_timing_spec.py" % PY),
         ("spec/block_timing", "%s flow/block/spec_check.py --run-dir %s" % (PY, FIXTURE))]
    plant = "%s flow/block/spec_plant.py --case %%s --expect %%s --work %s/%%s" % (PY, W)
    for case in ("derate", "limit", "rc-scale"):
        for shift in ("+at", "-at"):
            c.append(("gate/spec/%s/%s" % (case, shift),
                      plant % (case, "pass", case + shift) + " --shift=%s" % shift))
        for shift in ("+past", "-past"):
            # the brief's names: fault/spec/derate and fault/spec/limit are the +past cases
            name = "fault/spec/%s" % case + ("" if shift == "+past" else "/" + shift)
            c.append((name, plant % (case, "fail", case + shift) + " --shift=%s" % shift))
    c.append(("fault/spec/rc-swap", plant % ("rc-swap", "fail", "rc-swap")))
    return c
