#!/usr/bin/env python3
"""Compare what the routed block's flow wrote and used with its timing spec (issue 10).

A run directory (flow/block/run.py writes it as build/block/<design>/spec/; a committed copy is
tests/cases/block/spec_run/) holds:
  6_final.sdc          the SDC ORFS wrote at the end of its flow (OpenSTA write_sdc)
  sta_<c>.sdc          write_sdc of the settings in effect in corner c's sign-off STA
  sta_<c>_used.txt     the Liberty, SDC and SPEF that STA read
  rc_<c>.json          corner c's extraction (rc_record): the rule file OpenRCX read, the scales
                       it was given, and the total R and C of its SPEF before and after scaling
Every value is compared with flow/block/timing_spec.yaml: per corner the period, input and
output delays, clock uncertainty, derates, design limits, the Liberty, and the RC pairing (the
STA read the SPEF its own corner's extraction wrote, with the spec's rule file, and the scales
measured on that SPEF are the spec's). 6_final.sdc carries the common values and the derate
envelope (timing_spec.sdc_values).
Usage: spec_check.py --run-dir DIR [--spec S] [--json OUT]; exit 0 only if everything matches.
"""
import argparse
import json
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import entry  # noqa: E402
import timing_spec as ts  # noqa: E402

# a value written with 4 decimals equals the spec's when within half the last digit
TOL = 0.5 * 10 ** -ts.DIGITS
# a scale measured as the ratio of two SPEFs' totals: each value has 6 significant digits
# (at most 5e-6 relative rounding), so the ratio is good to ~1.2e-5, inside the same half digit
RC_TOL = TOL
SDC_FIELDS = ts.SDC_KEYS + ts.DERATE_KEYS


def parse_sdc(text):
    """The spec's quantities in an SDC written by OpenSTA's write_sdc: name -> list of values
    (a quantity set on several objects or edges appears once per line), plus the clock."""
    v = {k: [] for k in SDC_FIELDS}
    clock = {}
    num = r"(-?[0-9.]+(?:e-?[0-9]+)?)"
    for line in text.splitlines():
        line = line.strip()
        m = re.match(r"create_clock -name (\S+) -period %s \[get_ports \{?([^}\]]+)\}?\]" % num, line)
        if m:
            clock = {"name": m.group(1), "port": m.group(3).strip()}
            v["period_ns"].append(float(m.group(2)))
            continue
        m = re.match(r"set_clock_uncertainty (-setup |-hold )?%s " % num, line)
        if m:
            which = (m.group(1) or "").strip()
            for side in ("setup", "hold"):
                if which in ("", "-" + side):
                    v["uncertainty_%s_ns" % side].append(float(m.group(2)))
            continue
        m = re.match(r"set_(input|output)_delay %s " % num, line)
        if m:
            v["%s_delay_ns" % m.group(1)].append(float(m.group(2)))
            continue
        m = re.match(r"set_timing_derate (-early|-late)\b.*?\s%s$" % num, line)
        if m:
            v["derate_%s" % m.group(1)[1:]].append(float(m.group(2)))
            continue
        m = re.match(r"set_max_(transition|capacitance|fanout) %s \[current_design\]" % num, line)
        if m:
            key = {"transition": "max_transition_ns", "capacitance": "max_capacitance_pf",
                   "fanout": "max_fanout"}[m.group(1)]
            v[key].append(float(m.group(2)))
    return v, clock


def spef_totals(path):
    """Total capacitance (pF, the *D_NET totals) and total resistance (ohm, every *RES entry)."""
    cap = res = 0.0
    section = None
    with open(path) as f:
        for line in f:
            if line.startswith("*D_NET"):
                cap += float(line.split()[2])
                section = None
            elif line.startswith("*RES"):
                section = "res"
            elif line.startswith("*"):
                section = None
            elif section == "res":
                p = line.split()
                if len(p) == 4:
                    res += float(p[3])
    return cap, res


def rc_record(rcx_log, spef, spef_raw):
    """What one corner's extraction did, from OpenRCX's own log and the two SPEFs it wrote."""
    t = Path(rcx_log).read_text(errors="replace")
    rules = re.findall(r"RCX-0435\] Reading extraction model file (\S+)", t)
    echo = re.search(r"^rcx corner (\S+) rules \S+ res_scale (\S+) cap_scale (\S+) spef (\S+)",
                     t, re.M)
    if len(rules) != 1 or not echo:
        raise ValueError("%s: no single rule file / rcx line (extraction failed?)" % rcx_log)
    cap, res = spef_totals(spef)
    cap0, res0 = spef_totals(spef_raw)
    return {"corner": echo.group(1), "rules": rules[0], "res_scale": float(echo.group(2)),
            "cap_scale": float(echo.group(3)), "spef": echo.group(4),
            "total_cap_pf": cap, "total_res_ohm": res,
            "raw_total_cap_pf": cap0, "raw_total_res_ohm": res0}


def read_used(path):
    out = {}
    for line in Path(path).read_text().splitlines():
        if line.strip():
            k, _, v = line.partition(" ")
            out[k] = v.strip()
    return out


class Compare:
    def __init__(self):
        self.rows = []

    def value(self, where, key, want, found, tol=TOL):
        """Every value found for `key` must equal `want`; none found is a mismatch too."""
        # 1e-12: a value exactly at the tolerance is at the limit, not past it by a rounding
        ok = bool(found) and all(abs(f - want) <= tol + 1e-12 for f in found)
        self.rows.append({"where": where, "what": key, "spec": want,
                          "found": sorted(set(found)), "ok": ok})

    def same(self, where, key, want, found):
        self.rows.append({"where": where, "what": key, "spec": want, "found": found,
                          "ok": want == found})

    def failures(self):
        return [r for r in self.rows if not r["ok"]]


def compare_sdc(cmp, where, text, want, clock):
    found, clk = parse_sdc(text)
    cmp.same(where, "clock", clock, clk)
    for k in SDC_FIELDS:
        cmp.value(where, k, float(want[k]), found[k])


def compare_run(spec, run):
    """All compares of one run directory against the spec -> Compare."""
    run = Path(run)
    cmp = Compare()
    clock = {"name": spec["clock"]["name"], "port": spec["clock"]["port"]}
    compare_sdc(cmp, "ORFS 6_final.sdc", (run / "6_final.sdc").read_text(),
                ts.sdc_values(spec), clock)
    records = {c: json.loads((run / ("rc_%s.json" % c)).read_text()) for c in ts.CORNERS}
    for c in ts.CORNERS:
        e = spec["corners"][c]
        compare_sdc(cmp, "%s STA" % c, (run / ("sta_%s.sdc" % c)).read_text(), e, clock)
        used = read_used(run / ("sta_%s_used.txt" % c))
        cmp.same("%s STA" % c, "liberty", e["liberty"], os.path.basename(used.get("liberty", "")))
        spef = used.get("spef", "")
        rec = next((r for r in records.values() if os.path.normpath(r["spef"]) ==
                    os.path.normpath(spef)), None)
        cmp.same("%s STA" % c, "SPEF from the corner's own extraction",
                 "rc_%s (corner %s)" % (c, c),
                 "rc_%s (corner %s)" % (next(k for k, r in records.items() if r is rec),
                                        rec["corner"]) if rec else "none: %s" % spef)
        if rec is None or rec is not records[c]:
            continue  # another corner's RC: its values are that corner's, not compared here
        cmp.same("%s RC" % c, "rules", e["rc"]["rules"], os.path.basename(rec["rules"]))
        for k in ts.RC_KEYS:
            cmp.value("%s RC" % c, k + " (given to adjust_rc)", float(e["rc"][k]), [rec[k]])
        cmp.value("%s RC" % c, "res_scale (measured on the SPEF)", float(e["rc"]["res_scale"]),
                  [rec["total_res_ohm"] / rec["raw_total_res_ohm"]], RC_TOL)
        cmp.value("%s RC" % c, "cap_scale (measured on the SPEF)", float(e["rc"]["cap_scale"]),
                  [rec["total_cap_pf"] / rec["raw_total_cap_pf"]], RC_TOL)
    return cmp


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--run-dir", required=True)
    ap.add_argument("--spec", default=str(ts.SPEC))
    ap.add_argument("--json")
    a = ap.parse_args(argv)
    entry.check(files=[("spec", a.spec)], dirs=[("run folder", a.run_dir)], outputs=[a.json])
    # a spec or run that cannot be read is an error (exit 2), never a mismatch found (exit 1)
    try:
        spec = ts.load(a.spec)
    except ts.SpecError as e:
        raise entry.Error("spec %s: %s" % (a.spec, e)) from None
    cmp = compare_run(spec, a.run_dir)
    bad = cmp.failures()
    if a.json:
        Path(a.json).write_text(json.dumps({"spec": a.spec, "run_dir": a.run_dir,
                                            "compared": len(cmp.rows), "mismatches": bad,
                                            "rows": cmp.rows}, indent=1) + "\n")
    for r in bad:
        print("MISMATCH %s %s: spec %s, flow %s" % (r["where"], r["what"], r["spec"], r["found"]))
    print("spec_check: %d values compared, %d mismatches (%s against %s)"
          % (len(cmp.rows), len(bad), a.run_dir, a.spec))
    return 1 if bad else 0


if __name__ == "__main__":
    entry.run(main)
