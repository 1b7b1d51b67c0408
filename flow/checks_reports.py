"""The committed reports against what this run measured (run after every other check:
names start with report/).

report/structures, report/sensor_layout regenerate their report into build/reports_ci/ from
the results the suite's checks wrote; report/block takes the one block/routed wrote, once
flow/report_block_run.py has shown it is that run's. Each is compared with the committed one
number by number (flow/report_compare.py: exit 1 on a mismatch, 2 on a missing input;
tolerances in flow/report_rules.py). The planted cases (gate/report/*: at a tolerance, must
pass; fault/report/*: just past it, or a changed verdict, a row missing or extra, a heavy row
without its provenance, a block report of another run: must fail for that alone) run the same
comparison on a changed copy of the committed report, so they need no build.
"""
PY = "$PYTHON_EXE"
B = "build"
OUT = B + "/reports_ci"
SB = B + "/structures"
SD = B + "/sensors"

# per report: the cell planted for each kind of number (row key regex, column regex)
PLANTS = {
    "structures": {"exact": ("^yb_shiftreg$", "size"), "sim": ("^tt, 1.20 V / 27$", "nominal"),
                   "text": ("^yb_shiftreg$", "lvs", "NoMatch"), "row": "^yb_chains_plain / ss"},
    "sensor_layout": {"exact": ("^yb_bbics_n$", "size"), "sim": ("^n / tt / 27$", "response extracted"),
                      "text": ("^n / tt / 27$", "^flag$", "**MISSED**"), "row": "^n / tt / 27$"},
    "block": {"exact": ("^yb_buf_1$", "count"), "slack": ("slack, slow", "value"),
              "text": ("^LVS", "verdict", "FAIL: planted"), "row": "^yb_nand2_1$"},
}
HEAVY_ROWS = ("structures", "sensor_layout", "block")  # reports whose rows carry made-by notes


def regenerate():
    from checks import STRUCTURES  # noqa: E402  (checks.py imports this module first)
    names = list(STRUCTURES) + ["yb_monitored"]
    structures = (
        "mkdir -p %s && %s flow/slot_check.py %s --csv %s/slot.csv && "
        "%s flow/structure_report.py --slot %s/slot.csv --sim-dir %s/sim --lvs-dir %s/lvs "
        "--drc-dir %s/drc --suite-only --out %s/structures.md" % (
            OUT, PY, " ".join("--gds %s/gds/%s.gds" % (B, s) for s in names), OUT,
            PY, OUT, SB, SB, SB, OUT))
    sensor = (
        "%s flow/report_sensor_data.py --results %s/results --out-dir %s/sensor_layout && "
        "%s char/sensor/layout_report.py --data %s/sensor_layout --lef %s/lib/yabis_sensors.lef "
        "--structures reports/structures.md --drc-dir %s/drc --lvs-dir %s/lvs --pex-dir %s/pex "
        "--out %s/sensor_layout.md" % (PY, SD, OUT, PY, OUT, B, SD, SD, SD, OUT))
    return {"structures": (structures, OUT + "/structures.md"),
            "sensor_layout": (sensor, OUT + "/sensor_layout.md"),
            # block/routed writes it (BLOCK_REPORT in flow/checks.py) and deletes it first: a
            # report missing is an error, one of another run than the summary beside it fails
            "block": ("%s flow/report_block_run.py %s/block/block_check.md --block-dir %s/block"
                      % (PY, B, B), B + "/block/block_check.md")}


def planted(report):
    base = "%s flow/report_plant.py %s reports/%s.md" % (PY, report, report)
    work = lambda name: " --work %s/planted/report/%s/%s" % (B, report, name.replace("/", "_"))
    c = []
    p = PLANTS[report]
    for kind in ("exact", "sim", "slack"):
        if kind not in p:
            continue
        row, col = p[kind]
        cell = " --row '%s' --column '%s'" % (row, col)
        signs = ("+",) if kind == "exact" else ("+", "-")  # exact: at the limit is unchanged
        for sign in signs:
            n = "%s/%sat" % (kind, sign)
            c.append(("gate/report/%s/%s" % (report, n),
                      base + cell + " --shift=%sat --expect pass" % sign + work(n)))
        for sign in ("+", "-"):
            n = "%s/%spast" % (kind, sign)
            c.append(("fault/report/%s/%s" % (report, n),
                      base + cell + " --shift=%spast --expect fail" % sign + work(n)))
    row, col, new = p["text"]
    c.append(("fault/report/%s/text" % report, base + " --row '%s' --column '%s' --text '%s' "
              "--expect fail" % (row, col, new) + work("text")))
    c.append(("fault/report/%s/row-missing" % report,
              base + " --drop-row '%s' --expect fail" % p["row"] + work("row-missing")))
    c.append(("fault/report/%s/row-extra" % report,
              base + " --extra-row '%s' --expect fail" % p["row"] + work("row-extra")))
    if report in HEAVY_ROWS:
        c.append(("gate/report/%s/heavy-dropped" % report,
                  base + " --heavy dropped --expect pass" + work("heavy-dropped")))
        for case in ("unmarked", "wrong-target"):
            c.append(("fault/report/%s/heavy-%s" % (report, case),
                      base + " --heavy %s --expect fail" % case + work("heavy-" + case)))
    if report == "block":
        # the stale-report guard of report/block: same minute passes; a minute either way fails;
        # no report is an input error (exit 2, one line), never a comparison that ran
        for case, expect in (("same", "pass"), ("earlier", "fail"), ("later", "fail"),
                             ("missing", "error")):
            c.append(("%s/report/block/run-%s" % ("gate" if expect == "pass" else "fault", case),
                      base + " --block-run %s --expect %s" % (case, expect) + work("run-" + case)))
    return c


def checks():
    """(name, shell command) pairs for flow/checks.py."""
    c = [("unit/report_compare", "%s tests/flow/test_report_compare.py" % PY)]
    for report, (cmd, regenerated) in regenerate().items():
        c.append(("report/" + report, "%s && %s flow/report_compare.py %s reports/%s.md %s"
                  % (cmd, PY, report, report, regenerated)))
        c += planted(report)
    return c
