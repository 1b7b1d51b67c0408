#!/usr/bin/env python3
"""Unit tests of timing_spec.py, spec_check.py and signoff.py (no tool run, no block run)."""
import copy
import json
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import signoff  # noqa: E402
import spec_check  # noqa: E402
import timing_spec as ts  # noqa: E402

FAILS = []


def check(ok, what):
    print("%s %s" % ("ok  " if ok else "FAIL", what))
    if not ok:
        FAILS.append(what)


def refused(spec, what):
    try:
        ts.check(spec)
    except ts.SpecError as e:
        check(True, "%s refused (%s)" % (what, e))
        return
    check(False, "%s refused" % what)


SPEC = ts.load()

# --- the spec: complete, one SDC for all corners, 4 decimals
check(set(SPEC["corners"]) == set(ts.CORNERS), "committed spec has typ, slow, fast")
bad = copy.deepcopy(SPEC)
bad["corners"]["slow"]["period_ns"] = SPEC["corners"]["slow"]["period_ns"] + 0.1
refused(bad, "a period differing between corners")
bad = copy.deepcopy(SPEC)
del bad["corners"]["fast"]["derate_late"]
refused(bad, "a corner without derate_late")
bad = copy.deepcopy(SPEC)
bad["corners"]["typ"]["max_transition_ns"] = 0.60001
for c in ts.CORNERS:
    bad["corners"][c]["max_transition_ns"] = 0.60001
refused(bad, "a value with 5 decimals")
bad = copy.deepcopy(SPEC)
bad["corners"]["typ"]["derate_early"] = 1.01
refused(bad, "derate_early above 1")
bad = copy.deepcopy(SPEC)
bad["corners"]["slow"]["rc"]["cap_scale"] = "1.1"
refused(bad, "a scale that is not a number")
bad = copy.deepcopy(SPEC)
bad["corners"]["nokit"] = bad["corners"].pop("fast")
refused(bad, "a corner name outside typ/slow/fast")
mixed = copy.deepcopy(SPEC)
mixed["corners"]["slow"]["derate_late"] = 1.08
mixed["corners"]["fast"]["derate_early"] = 0.9
v = ts.sdc_values(ts.check(mixed))
check(v["derate_late"] == 1.08 and v["derate_early"] == 0.9,
      "the flow SDC carries the derate envelope over the corners")

# --- the SDC written for ORFS parses back to the spec's values
found, clock = spec_check.parse_sdc(ts.flow_sdc(SPEC))
want = ts.sdc_values(SPEC)
check(clock == {"name": SPEC["clock"]["name"], "port": SPEC["clock"]["port"]}, "clock parsed")
check(all(found[k] == [float(want[k])] for k in spec_check.SDC_FIELDS),
      "flow SDC round trip: %s" % {k: found[k] for k in spec_check.SDC_FIELDS})
check("unset_timing_derate" in ts.corner_tcl(SPEC, "slow"), "corner Tcl resets the flow's derate")

# write_sdc's own forms: one uncertainty for both sides, qualified derates, many ports
wsdc = """create_clock -name core_clock -period 3.0000 [get_ports {clk}]
set_clock_uncertainty 0.1000 core_clock
set_input_delay 0.6000 -clock [get_clocks {core_clock}] -add_delay [get_ports {a[0]}]
set_input_delay 0.6000 -clock [get_clocks {core_clock}] -add_delay [get_ports {a[1]}]
set_output_delay 0.6000 -clock [get_clocks {core_clock}] -add_delay [get_ports {y}]
set_timing_derate -early -cell_delay 0.9500
set_timing_derate -late -net_delay 1.0500
set_max_transition 0.6000 [current_design]
set_max_fanout 10.0000 [current_design]
"""
found, clock = spec_check.parse_sdc(wsdc)
check(found["uncertainty_setup_ns"] == [0.1] and found["uncertainty_hold_ns"] == [0.1],
      "an uncertainty without -setup/-hold counts for both")
check(found["input_delay_ns"] == [0.6, 0.6] and found["derate_early"] == [0.95]
      and found["derate_late"] == [1.05], "qualified derates and per-port delays parsed")
check(found["max_capacitance_pf"] == [] and clock["port"] == "clk", "a missing limit is empty")

# --- the compare at its tolerance and past it, on each side
for sign in (+1, -1):
    cmp = spec_check.Compare()
    cmp.value("t", "x", 1.05, [1.05 + sign * spec_check.TOL])
    check(not cmp.failures(), "a value %+g from the spec passes (at the limit)" % (sign * spec_check.TOL))
    cmp = spec_check.Compare()
    cmp.value("t", "x", 1.05, [1.05 + sign * (spec_check.TOL + 1e-9)])
    check(len(cmp.failures()) == 1, "a value just past the tolerance fails (%+d side)" % sign)
cmp = spec_check.Compare()
cmp.value("t", "x", 0.6, [])
check(len(cmp.failures()) == 1, "a value the flow never set fails")
cmp = spec_check.Compare()
cmp.value("t", "x", 0.6, [0.6, 0.7])
check(len(cmp.failures()) == 1, "one of several values off fails")


# --- RC records from a tool log and two SPEFs
def spef(caps, res):
    lines = ["*SPEF \"ieee 1481-1999\"", "*C_UNIT 1 PF", ""]
    for i, (c, r) in enumerate(zip(caps, res)):
        lines += ["*D_NET *%d %g" % (i + 1, c), "*CONN", "*CAP", "1 *%d:1 %g" % (i + 1, c),
                  "*RES", "1 *%d:1 *%d:2 %g" % (i + 1, i + 1, r), "*END", ""]
    return "\n".join(lines) + "\n"


with tempfile.TemporaryDirectory() as d:
    d = Path(d)
    (d / "raw.spef").write_text(spef([0.001, 0.002], [10.0, 20.0]))
    (d / "rc.spef").write_text(spef([0.00116, 0.00232], [11.7, 23.4]))
    (d / "rcx.log").write_text(
        "[INFO RCX-0435] Reading extraction model file /x/IHP_rcx_patterns.rules ...\n"
        "rcx corner slow rules /x/IHP_rcx_patterns.rules res_scale 1.17 cap_scale 1.16 spef "
        "build/rc_slow.spef\n")
    rec = spec_check.rc_record(d / "rcx.log", d / "rc.spef", d / "raw.spef")
    check(rec["corner"] == "slow" and rec["spef"] == "build/rc_slow.spef"
          and rec["rules"].endswith("IHP_rcx_patterns.rules"), "rc_record reads the tool's log")
    check(abs(rec["total_cap_pf"] / rec["raw_total_cap_pf"] - 1.16) < 1e-9
          and abs(rec["total_res_ohm"] / rec["raw_total_res_ohm"] - 1.17) < 1e-9,
          "SPEF totals give the scales")
    (d / "bad.log").write_text("[ERROR RCX-0001] nothing\n")
    try:
        spec_check.rc_record(d / "bad.log", d / "rc.spef", d / "raw.spef")
        check(False, "an extraction log without its rule file is refused")
    except ValueError:
        check(True, "an extraction log without its rule file is refused")


# --- the sign-off gates on STA logs: slack 0 passes, one step below fails, per kind
def log(wns_max=0.1, wns_min=0.1, viol=(0, 0, 0), warn=""):
    return ("%sworst slack max %.6f\nworst slack min %.6f\ntns max 0.0000\n" % (warn, wns_max, wns_min)
            + "".join("limit %s violations %d slack %g limit %g\n" % (k, v, -1 if v else 0.1, 1)
                      for k, v in zip(signoff.LIMIT_KINDS, viol)))


check(not signoff.problems(signoff.numbers(log(0.0, 0.0))), "setup and hold slack 0 pass")
check(signoff.problems(signoff.numbers(log(-0.000001, 0.1))) == ["setup slack -0.000001 ns < 0"],
      "setup slack -1e-6 fails, as setup")
check(signoff.problems(signoff.numbers(log(0.1, -0.000001))) == ["hold slack -0.000001 ns < 0"],
      "hold slack -1e-6 fails, as hold")
for i, kind in enumerate(signoff.LIMIT_KINDS):
    viol = [0, 0, 0]
    viol[i] = 1
    p = signoff.problems(signoff.numbers(log(viol=viol)))
    check(len(p) == 1 and ("max %s" % kind) in p[0], "one max %s violation fails, as it" % kind)
check(len(signoff.problems(signoff.numbers(log(warn="Warning: x\n")))) == 1, "a warning fails")
check(len(signoff.problems(signoff.numbers("worst slack max 0.1\n"))) == 4,
      "a log without hold slack and limits fails")

# --- gate cases: the settings put each gate at its limit and one step past it
n = signoff.numbers(log(0.25, 0.0625))
n["slew"] = {"violations": 0, "slack": 0.2, "limit": 0.6}
n["capacitance"] = {"violations": 0, "slack": 0.05, "limit": 0.15}
n["fanout"] = {"violations": 0, "slack": 1.0, "limit": 10.0}
cases = signoff.case_settings(n, {"uncertainty_setup_ns": 0.1, "uncertainty_hold_ns": 0.05})
tcl = {(g, e): t for g, e, _, t in cases}
check(tcl[("setup slack", "pass")] == "set_clock_uncertainty -setup 0.3499990 [all_clocks]"
      and tcl[("setup slack", "fail")] == "set_clock_uncertainty -setup 0.3501000 [all_clocks]",
      "setup case: uncertainty + slack -1e-6 / +1e-4")
check(tcl[("hold slack", "pass")] == "set_clock_uncertainty -hold 0.1124990 [all_clocks]",
      "hold case: uncertainty + slack - 1e-6")
check(tcl[("max slew", "pass")] == "set_max_transition 0.4000010 [current_design]"
      and tcl[("max slew", "fail")] == "set_max_transition 0.3999000 [current_design]",
      "slew case: worst slew +1e-6 / -1e-4")
check(tcl[("max fanout", "pass")] == "set_max_fanout 9 [current_design]"
      and tcl[("max fanout", "fail")] == "set_max_fanout 8 [current_design]",
      "fanout case: worst fanout / one less")
check(len(cases) == 10, "ten gate cases (5 gates x at/past)")

# gate_cases judges each case by its own gate only
def fake_sta(extra, log_file):
    t = Path(extra).read_text()
    bad_setup = "-setup 0.3501" in t
    Path(log_file).write_text(log(-0.0001 if bad_setup else 0.000001, 0.1))
    return 0


with tempfile.TemporaryDirectory() as d:
    res = signoff.gate_cases(n, {"uncertainty_setup_ns": 0.1, "uncertainty_hold_ns": 0.05},
                             fake_sta, d)
    by = {(r["gate"], r["expect"]): r["ok"] for r in res}
    check(by[("setup slack", "pass")] and by[("setup slack", "fail")],
          "a fake STA that moves setup slack as set: both setup cases as expected")
    check(not by[("hold slack", "fail")], "a hold case that does not fail is reported wrong")

print("%d failures" % len(FAILS))
sys.exit(1 if FAILS else 0)
