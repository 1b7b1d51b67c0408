#!/usr/bin/env python3
"""Unit test of the report comparison (flow/report_parse.py, report_rules.py,
report_compare.py), of the sensor rows rebuilt from the checks' bench results
(flow/report_sensor_data.py) and of the provenance the report writers put on heavy rows."""
import csv
import shutil
import sys
from decimal import Decimal as D
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "flow"), str(ROOT / "char" / "sensor")]
import report_compare as RC  # noqa: E402
import report_parse as P  # noqa: E402
import report_rules as R  # noqa: E402

FAILS = []


def check(cond, what):
    print(("ok    " if cond else "FAIL  ") + what)
    if not cond:
        FAILS.append(what)


# --- numbers: what is one, and what is not
mask, nums = P.split_numbers("yb_inv_1 M1.b sg13g2 306-307 / 310-311 ps (-11.1 %) +13.9 1.04e+05")
check(nums == [D("306"), D("307"), D("310"), D("311"), D("-11.1"), D("13.9"), D("1.04e+05")],
      "numbers found in names are none, ranges split, signs and exponents kept (%s)" % nums)
check(mask == "yb_inv_1 M1.b sg13g2 #-# / #-# ps (# %) # #", "mask keeps the names (%r)" % mask)
mask, nums = P.split_numbers("Generated (2026-12-16 10:17); x %s." % P.provenance_note("shiftreg-fmax", "2026-12-16"))
check(nums == [] and "<date>" in mask and "<made-by>" in mask,
      "dates and made-by notes are text, not numbers (%r %s)" % (mask, nums))
check(R.unit(D("3.53")) == D("0.01") and R.unit(D("1267")) == 1 and R.unit(D("1.04e+05")) == 1000,
      "printed resolution of 3.53, 1267, 1.04e+05")

# --- tolerance of each kind, at the limit and one unit past
check(R.tolerance("exact", D("24.14"), D("24.14")) == 0, "exact: tolerance 0")
check(R.tolerance("sim", D("3.53"), D("3.5")) == D("0.1"), "sim: one unit of the coarser print")
check(R.tolerance("slack", D("-0.879"), D("-0.879")) == R.SLACK_NS, "slack: SLACK_NS")

TABLE = """# T (issue 5)

## Ring oscillator (# stages)

| corner | T (°C) | nominal | size (µm) | all |
|---|---|---|---|---|
| tt, 1.20 V | -40 | {f} MHz | {s} x 10.64 | {v} |
| tt, 1.20 V | 27 | 1245 MHz | 27.98 x 10.64 | pass |
{extra}
- tt, 27 °C: 0.5 ns (2000 MHz){prov}

## Run time

| stage | seconds |
|---|---|
| drc | {t} |
"""


def rep(f="1267", s="27.98", v="pass", extra="", prov="", t="118.1"):
    return TABLE.format(f=f, s=s, v=v, extra=extra, prov=prov, t=t)


R.REPORTS["unit"] = R.Report([R.Rule(r"^Ring", r"nominal", None, None, "sim")], [r"^Run time"])
base = rep()
cases = [
    ("identical reports pass", rep(), True),
    ("sim +1 unit (at the limit) passes", rep(f="1268"), True),
    ("sim -1 unit (at the limit) passes", rep(f="1266"), True),
    ("sim +2 units (past) fails", rep(f="1269"), False),
    ("sim -2 units (past) fails", rep(f="1265"), False),
    ("exact +0.01 (past) fails", rep(s="27.99"), False),
    ("exact -0.01 (past) fails", rep(s="27.97"), False),
    ("a verdict changed fails", rep(v="**FAIL**"), False),
    ("a row the regenerated lacks fails", rep(extra="| tt, 1.20 V | 125 | 1209 MHz | 27.98 x 10.64 | pass |"), False),
    ("wall time in an excluded section is not compared", rep(t="500.0"), True),
]
for what, committed, ok in cases:
    problems, _, n = RC.compare("unit", committed, base)
    check((not problems) == ok and n > 0, "%s (%s)" % (what, problems[:1]))
problems, _, _ = RC.compare("unit", base, rep(extra="| tt, 1.20 V | 125 | 1209 MHz | 27.98 x 10.64 | pass |"))
check(any("not in the committed" in p for p in problems), "a row only the regenerated side has fails")

# --- heavy rows: excused only with a heavy target and a date
ci = rep().replace("- tt, 27 °C: 0.5 ns (2000 MHz)\n", "")
for prov, ok, what in (
        (" (%s)" % P.provenance_note("shiftreg-fmax", "2026-12-16"), True, "heavy row with its made-by passes"),
        ("", False, "heavy row without made-by fails"),
        (" (%s)" % P.provenance_note("structure-report", "2026-12-16"), False,
         "made-by naming a target CI runs fails"),
        (" (made by `make shiftreg-fmax`)", False, "made-by without a date fails")):
    problems, notes, _ = RC.compare("unit", rep(prov=prov), ci)
    check((not problems) == ok, "%s (%s)" % (what, problems[:1] or notes[:1]))
problems, _, _ = RC.compare("unit", rep(prov=" (%s)" % P.provenance_note("shiftreg-fmax", "2026-12-16")),
                            rep(prov=" (%s)" % P.provenance_note("shiftreg-fmax", "2027-01-02")))
check(not problems, "a heavy row present on both sides is compared, its date is not")
del R.REPORTS["unit"]

# --- the committed reports parse, and each equals itself
for name in ("structures", "sensor_layout", "block"):
    text = (ROOT / "reports" / (name + ".md")).read_text()
    problems, _, n = RC.compare(name, text, text)
    check(not problems and n > 20, "reports/%s.md against itself: %d rows, no problem" % (name, n))

# --- the sensor rows rebuilt from bench results print as point.py printed the committed CSVs
import report_sensor_data as SD  # noqa: E402

lay = ROOT / "reports" / "sensor" / "layout"
rows = lambda f: list(csv.DictReader(open(lay / f)))
dp = {"n": (4.0, 6.8), "p": (1.0, 6.4667)}
bad = []
for r in rows("response.csv"):
    t = float(r["temp_c"])
    res = {"flagged": r["flagged"] == "1", "t_resp": float(r["t_resp_ns"]) * 1e-9 if r["t_resp_ns"] else None,
           "well_step": float(r["well_step_mv"]) * 1e-3}
    got = SD.response_row(r["side"], r["corner"], t, (float(r["X"]), float(r["Y"])),
                          float(r["ipk_ua"]) * 1e-6, res)
    if [str(x) for x in got] != list(r.values()):
        bad.append((got, list(r.values())))
for r in rows("reset.csv"):
    got = SD.reset_row(r["side"], r["corner"], float(r["temp_c"]),
                       {"before": float(r["flag_before_v"]), "after_max": float(r["flag_after_max_v"])})
    if [str(x) for x in got] != list(r.values()):
        bad.append((got, list(r.values())))
for r in rows("noise.csv"):
    got = SD.noise_row(r["side"], r["corner"], float(r["temp_c"]),
                       {"edges": int(r["edges"]), "flag_max": float(r["flag_max_v"]),
                        "well_dev": float(r["well_dev_mv"]) * 1e-3, "i_block": float(r["i_block_ua"]) * 1e-6})
    if [str(x) for x in got] != list(r.values()):
        bad.append((got, list(r.values())))
for r in rows("leakage.csv"):
    got = SD.leakage_row(r["side"], r["corner"], float(r["temp_c"]),
                         {"i_sensor": float(r["i_awake_na"]) * 1e-9, "i_block": float(r["i_block_leak_na"]) * 1e-9},
                         {"i_sensor": float(r["i_sleep_na"]) * 1e-9})
    want = list(r.values())
    # the ratio is of the unrounded currents: not rebuilt from the printed ones
    if [str(x) for i, x in enumerate(got) if i != 5] != [x for i, x in enumerate(want) if i != 5]:
        bad.append((got, want))
check(not bad, "response/reset/noise/leakage rows rebuilt from results equal the committed CSV rows (%s)" % bad[:1])
calls = [{"fn": "flag_run", "side": "n", "corner": "tt", "temp_c": 27.0, "args": [4.0, 6.8, 2.6761e-4],
          "result": {"flagged": True, "t_resp": 4.828e-9, "well_step": 0.0768}},
         {"fn": "flag_run", "side": "n", "corner": "tt", "temp_c": 27.0, "args": [4.0, 6.8 / 1.03, 2.6761e-4],
          "result": {"flagged": False, "t_resp": None, "well_step": 0.07}}]
got = SD.collect(calls, dp, {("n", "tt", 27.0): 2.6761e-4})
check(list(got) == [("response", "n", "tt", 27.0)], "only the call at the design point and pulse counts")
try:
    SD.collect(calls[:1] + [dict(calls[0], result={"flagged": False, "t_resp": None, "well_step": 0})],
               dp, {("n", "tt", 27.0): 2.6761e-4})
    check(False, "a condition recorded twice with different results is an error")
except ValueError:
    check(True, "a condition recorded twice with different results is an error")

# --- the sensor report writer: rows outside the suite's conditions carry the made-by note
import layout_report as LR  # noqa: E402
import checks  # noqa: E402

for name, cmd in checks.sensor_layout_checks():
    if not name.startswith("sim/sensor_pex/"):
        continue
    table = {"flag_sets": "response", "reset": "reset", "flag_clear_switching": "noise",
             "sleep": "leakage"}[name.split("/")[2]]
    corners = tuple(cmd.split("--corners ")[1].split()[0].split(","))
    temps = tuple(float(x) for x in cmd.split("--temps=")[1].split()[0].split(","))
    check(LR.SUITE[table] == (corners, temps),
          "layout_report.SUITE[%s] is what %s runs (%s, %s)" % (table, name, corners, temps))

work = ROOT / "build" / "test_flow" / "report_compare"
shutil.rmtree(work, ignore_errors=True)
work.mkdir(parents=True)
tmp = str(work)


def write_report(data, out):
    sys.argv = ["layout_report.py", "--data", str(data), "--lef", str(ROOT / "lib" / "yabis_sensors.lef"),
                "--structures", str(ROOT / "reports" / "structures.md"), "--drc-dir", tmp,
                "--lvs-dir", tmp, "--pex-dir", tmp, "--made-on", "2026-12-16", "--out", str(out)]
    LR.main()
    return Path(out).read_text()


full = write_report(lay, Path(tmp) / "full.md")
heavy = [r for r in P.parse(full) if r.provenance]
outside = sum(1 for f, tab in (("response.csv", "response"), ("reset.csv", "reset"),
                               ("noise.csv", "noise"), ("leakage.csv", "leakage"))
              for r in rows(f) if not LR.in_suite(tab, r))
check(len([r for r in heavy if r.table]) == outside and outside > 0,
      "every table row outside the suite's conditions, and only those, carries the made-by "
      "(%d of %d)" % (len([r for r in heavy if r.table]), outside))
check(all(r.provenance == ("sensor-layout-heavy", "2026-12-16") for r in heavy),
      "the made-by names make sensor-layout-heavy and the day")
sub = Path(tmp) / "suite"
sub.mkdir()
for f, tab in (("response.csv", "response"), ("reset.csv", "reset"), ("noise.csv", "noise"),
               ("leakage.csv", "leakage")):
    rs = [r for r in rows(f) if LR.in_suite(tab, r)]
    with open(sub / f, "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=list(rows(f)[0]))
        w.writeheader()
        w.writerows(rs)
ci = write_report(sub, Path(tmp) / "ci.md")
problems, notes, n = RC.compare("sensor_layout", full, ci)
check(not problems and notes and n > 20,
      "the suite's rows alone regenerate the full report: %d compared, %d heavy-only, "
      "problems %s" % (n, len(notes), problems[:2]))

# --- the structures report: ff rows of the monitored block (make monitored-heavy) carry the
# made-by, tt/ss rows say rerun, and the flag counts keep the suite's corners apart
import json  # noqa: E402
import os  # noqa: E402
import structure_report as SR  # noqa: E402

fake = {"ipk_n_ua": 279.3, "response_n_ns": 3.53, "vpw_step_mv": 65.5, "ipk_p_ua": 363.3,
        "response_p_ns": 4.72, "vnw_step_mv": 70.7, "flag_p_before_p_fault_v": 0.001,
        "flag_n_during_p_fault_v": 0.0, "flags_after_reset1_v": 0.0, "flags_after_reset_v": 0.0,
        "switching_flag_max_v": 0.0, "switching_vpw_mv": 39.2, "switching_vnw_mv": 38.6,
        "sleep_flag_max_v": 0.004, "pass": True}
sim_path = lambda s, c, t: work / ("%s_%s_%d.json" % (s, c, t))
for c in ("tt", "ss", "ff"):
    for t in (-40, 27, 125):
        sim_path("yb_monitored", c, t).write_text(json.dumps(dict(fake, corner=c, temp_c=t)))
        os.utime(sim_path("yb_monitored", c, t), (1797379200, 1797379200))  # 2026-12-16 UTC
sim = lambda s, c, t: SR.load(sim_path(s, c, t))
for heavy in (True, False):
    text = "\n".join(["## Monitored block"] + SR.monitored_section(sim, sim_path, heavy)[1:])
    rows = P.parse(text)
    ff = [r for r in rows if r.table and r.key[0] == "ff"]
    ci = [r for r in rows if r.table and r.key[0] in ("tt", "ss")]
    check(len(ci) == 6 and not any(r.provenance for r in ci),
          "heavy=%s: the six tt/ss rows carry no made-by" % heavy)
    check(len(ff) == (3 if heavy else 0) and all(r.provenance == ("monitored-heavy", "2026-12-16") for r in ff),
          "heavy=%s: %d ff rows, each made by make monitored-heavy on 2026-12-16" % (heavy, len(ff)))
    counts = [r for r in rows if not r.table and "calibrated pulse in" in r.key[0]]
    check(len(counts) == (4 if heavy else 2) and
          sum(1 for r in counts if r.provenance) == (2 if heavy else 0),
          "heavy=%s: flag counts at tt, ss without made-by, at ff with it" % heavy)

# --- a planted case counts only for its own change (flow/report_plant_proof.py)
import subprocess  # noqa: E402
import report_block_run  # noqa: E402
import report_plant as RP  # noqa: E402
import report_plant_proof as PP  # noqa: E402

R.REPORTS["unit"] = R.Report([R.Rule(r"^Ring", r"nominal", None, None, "sim")], [r"^Run time"])
line = next(r.line for r in P.parse(base) if r.table and "-40" in r.key)
for after, how, ok, what in (
        (rep(f="1268"), "+at", True, "sim +1 unit read back is +at"),
        (rep(f="1266"), "-at", True, "sim -1 unit read back is -at"),
        (rep(f="1269"), "+past", True, "sim +2 units read back is +past"),
        (rep(f="1269"), "+at", False, "a +at case 2 units off (past its target) is refused"),
        (rep(f="1266"), "+at", False, "a +at case on the other side is refused"),
        (rep(f="1267.5"), "+at", False, "a +at case half a unit off, printed finer, is refused"),
        (rep(f="1268", s="27.99"), "+at", False, "a +at case that moved a second number is refused"),
        (rep(), "+at", False, "a sim +at case that moved nothing is refused")):
    why = PP.position("unit", base, after, line, how, "nominal")
    check((not why) == ok, "%s (%s)" % (what, why or "holds"))
check(not PP.position("unit", base, base, line, "+at", "size (µm)"),
      "an exact +at case is the number unchanged (tolerance 0)")
check(PP.position("unit", base, rep(s="27.99"), line, "+at", "size (µm)") != "",
      "an exact +at case moved one unit is refused")
broken, _, _ = RC.compare("unit", rep(v="No | Match"), base)
fine, _, _ = RC.compare("unit", rep(v="**FAIL**"), base)
want = [(line, "text differs: committed '**FAIL**', regenerated")]
check(broken and PP.one_each(broken, want) and not PP.one_each(fine, want),
      "a plant that broke the table (%s) is refused; the verdict changed alone counts" % broken[:1])
two, _, _ = RC.compare("unit", rep(f="1269", s="27.99"), base)
check(PP.one_each(two, [(line, "committed 1269, regenerated 1267")]) != "",
      "a plant that fails for two problems is refused (%s)" % two)
del R.REPORTS["unit"]

# the whole case, through report_plant.py: the comparison's verdict alone is not enough
plants = []  # each case its own work folder


def plant(name, *args):
    plants.append(work / "plant" / str(len(plants)))
    return RP.main([name, str(ROOT / "reports" / (name + ".md")), "--work", str(plants[-1])]
                   + list(args))


check(plant("structures", "--row", "^yb_shiftreg$", "--column", "lvs", "--text", "No | Match",
            "--expect", "fail") == 1,
      "report_plant: a text plant with a '|' (columns differ) is refused though the comparison failed")
check(plant("structures", "--row", "^yb_shiftreg$", "--column", "lvs", "--text", "NoMatch",
            "--expect", "fail") == 0, "report_plant: the verdict text changed alone counts")
real_shift = RP.shift_number


def half_shift(*args):
    """The planter moves the number by half its tolerance: inside it, not at it."""
    tolerance = R.tolerance
    R.tolerance = lambda k, a, b: tolerance(k, a, b) / 2
    try:
        return real_shift(*args)
    finally:
        R.tolerance = tolerance


RP.shift_number = half_shift
rc = plant("block", "--row", "slack, slow", "--column", "value", "--shift=+at", "--expect", "pass")
RP.shift_number = real_shift
d = plants[-1]
inside, _, _ = RC.compare("block", (d / "committed.md").read_text(), (d / "regenerated.md").read_text())
check(rc == 1 and not inside,
      "report_plant: a +at slack case half the tolerance off is refused, though the comparison "
      "passes it (rc %d, %s)" % (rc, inside[:1]))
check(plant("block", "--row", "slack, slow", "--column", "value", "--shift=+at", "--expect", "pass") == 0,
      "report_plant: the +at slack case at its tolerance counts")
check(plant("block", "--heavy", "unmarked", "--expect", "fail") == 0,
      "report_plant: block rows without their made-by fail, one problem each")

# exit codes as the suite sees them: 1 a mismatch, 2 an input missing (one line)
def exit_of(script, *args):
    p = subprocess.run([sys.executable, str(ROOT / "flow" / script)] + [str(x) for x in args],
                       capture_output=True, text=True)
    return p.returncode, p.stderr.strip().splitlines()


blk = ROOT / "reports" / "block.md"
(work / "block_off.md").write_text(blk.read_text().replace("| yb_buf_1 |", "| yb_buf_1x |", 1))
for args, want, what in (((blk, blk), 0, "a report against itself: exit 0"),
                         ((blk, work / "block_off.md"), 1, "a mismatch: exit 1"),
                         ((blk, work / "nope.md"), 2, "a regenerated report missing: exit 2"),
                         ((work / "nope.md", blk), 2, "a committed report missing: exit 2")):
    rc, err = exit_of("report_compare.py", "block", *args)
    check(rc == want and (len(err) == 1 if want == 2 else not err),
          "report_compare %s (rc %d, stderr %s)" % (what, rc, err))

# the block report must be of the run whose summary lies beside it
date, design = report_block_run.stamp(blk.read_text(), "reports/block.md")
runs = work / "block_runs"
(runs / design).mkdir(parents=True)
for stamp_, want, what in ((date, 0, "the same run's summary: exit 0"),
                           (date[:-1] + str((int(date[-1]) + 1) % 10), 1,
                            "a summary a minute off (another run): exit 1")):
    (runs / design / "summary.json").write_text(json.dumps({"date": stamp_, "design": design}))
    rc, err = exit_of("report_block_run.py", blk, "--block-dir", runs)
    check(rc == want and not err, "report_block_run: %s (rc %d, %s)" % (what, rc, err))
(work / "nostamp.md").write_text("# Routed block\n")
for args, what in (((work / "nope.md",), "no block report"), ((work / "nostamp.md",), "no run stamp"),
                   ((blk, "--block-dir", work / "nope"), "no run folder")):
    rc, err = exit_of("report_block_run.py", *args, *(() if "--block-dir" in args else
                                                        ("--block-dir", runs)))
    check(rc == 2 and len(err) == 1, "report_block_run: %s is an error in one line (rc %d, %s)"
          % (what, rc, err))

if FAILS:
    print("%d check(s) failed" % len(FAILS))
    sys.exit(1)
print("all checks passed")
