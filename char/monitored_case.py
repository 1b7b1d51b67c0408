#!/usr/bin/env python3
"""One row of a sensor case (conditions.csv, as in ../shared/cases/c-r1-sensor-slow-supply) on
the extracted yb_monitored.

  monitored_case.py --netlist N --gds G --case conditions.csv --row K --work D [--json OUT]
                    [--documented TABLE] [--limit-cases] [--plant-ipk-scale F]

A row names the side, process corner, temperature, supply (vdd_v), victim ("chain k stage s":
the output of the s-th inverter of chain k, counted from its IN<k>) and the pulse's rise and
fall constants (tr_ps, tf_ps). The bench is the case's: VDD = VBP = vdd_v, VBN = 0, SLEEP low,
RESET high to 5 ns, every input low, outputs 5 fF, and the well junctions Magic does not
extract (char/well_junctions.py, at vdd_v). The pulse's peak is bisected on this extraction
(calib.I_TOL) until the victim just reaches limits.VICTIM_LEVEL of vdd_v (N side: drawn from
the victim into the p-well; P side: from the NWell into the victim); the flag run then judges:
the side's flag rises above FLAG_LEVEL x vdd_v within WINDOW_S of the fault and stays above it
to the end (40 ns after the fault), the other flag stays below that level, and the victim
reached its level in that run too. Without --documented the flag verdict must be the row's
flag_expected (the case's target). With --documented (reports/sensor/slow_supply.csv, written
by char/monitored_case_table.py from these runs) it must be the verdict documented there, and
the amplitude within DOC_IPK_TOL of the documented one: where the target is not met, README
and GAPS.md say so, and this check fails the day the sensors change either way.
--limit-cases re-judges the row's own waveforms with each limit just inside (must pass) and
just outside (must fail). --plant-ipk-scale F: planted, the flag run's pulse is F times the
bisected one (0.5: the victim stays far from its level and the flag must not latch).
Exit 1 on any FAIL, 2 on a bad input.
"""
import argparse
import collections
import csv
import itertools
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "sensor"))
import common as C  # noqa: E402
import calib  # noqa: E402
import fault  # noqa: E402
import limits  # noqa: E402
import monitored_sim as M  # noqa: E402
import search  # noqa: E402
import well_junctions  # noqa: E402

T_RESET = 5e-9            # the case's RESET, high from 0
T_FAULT = 8e-9
T_HELD = 40e-9            # the flag is judged held to this long after the fault
T_REACH = 2e-9            # the victim's run: the pulse is over within 1 ns
BRACKET = 1.03            # first bracket around the row's measured amplitude, widened if need be
LEVEL_MARGIN_V = 1e-3     # limit cases: flag level moved by this
WINDOW_MARGIN = 0.01      # limit cases: window moved by this fraction of the response
DOC_IPK_TOL = 0.005       # documented amplitude: the bisection's 0.2 % and a margin
FLAG = {"n": "FLAG_N_SIDE", "p": "FLAG_P_SIDE"}
WELL = {"n": "VPW", "p": "VNW"}
# one row's bench: the case row, the drawn wells' junctions (well_junctions.measure), the
# inlined extracted block (body, ports) and its victim net
Bench = collections.namedtuple("Bench", "row wells body ports victim")


def read_rows(path):
    """The rows of conditions.csv; its header is the first comment line naming 'side'."""
    lines = open(path).read().splitlines()
    head = [ln.lstrip("# ").strip() for ln in lines if ln.startswith("#") and "side," in ln]
    if not head:
        raise C.entry.Error("%s: no header line (# side,corner,...)" % path)
    body = [ln for ln in lines if ln.strip() and not ln.startswith("#")]
    rows = list(csv.DictReader([head[0]] + body))
    need = {"side", "corner", "temp_c", "vdd_v", "victim", "tr_ps", "tf_ps", "ipk_ua_measured",
            "flag_expected"}
    if not rows or need - set(rows[0]):
        raise C.entry.Error("%s: columns %s missing" % (path, sorted(need - set(rows[0] if rows else ()))))
    return rows


def victim_of(text):
    m = re.fullmatch(r"chain(\d+) stage(\d+)", text.strip())
    if not m:
        raise C.entry.Error("victim %r is not 'chain<k> stage<s>'" % text)
    return int(m.group(1)), int(m.group(2))


def deck(b, ipk, tstop, saves):
    row, victim = b.row, b.victim
    vdd, side = float(row["vdd_v"]), row["side"]
    L = ["* yb_monitored case row: %s %s %s C %g V, %s" % (side, row["corner"], row["temp_c"], vdd,
                                                            row["victim"])]
    L += M.model_lines(row["corner"], row["temp_c"])
    L += ["VDD VDD 0 %g" % vdd, "VSS VSS 0 0", "VBN VBN 0 0", "VBP VBP 0 %g" % vdd,
          "VSLEEP SLEEP 0 0", "VRESET RESET 0 %s" % M.pwl(vdd, (0, T_RESET))]
    L += well_junctions.spice_lines(b.wells, "VPW", "VNW", "VDD", "VSS", vdd)
    for p in b.ports:
        if re.fullmatch(r"IN\d+", p):
            L.append("V%s %s 0 0" % (p, p))
        elif re.fullmatch(r"OUT\d+", p):
            L.append("C%s %s 0 5f" % (p, p))
    tr, tf = float(row["tr_ps"]) * 1e-12, float(row["tf_ps"]) * 1e-12
    n_from, n_to = (victim, "VPW") if side == "n" else ("VNW", victim)
    L.append(fault.source_line("IFAULT", n_from, n_to, ipk, T_FAULT, tr, tf))
    L += ["* yb_monitored, extracted, inlined"] + b.body
    L += [".control", "set filetype=binary", "save %s" % " ".join("v(%s)" % s for s in saves),
          "tran %s %g" % (M.STEP, tstop), "write out.raw", ".endc", ".end"]
    return "\n".join(L) + "\n"


def simulate(b, ipk, tstop, saves, work):
    os.makedirs(work, exist_ok=True)
    C.run_ngspice(deck(b, ipk, tstop, saves), work, "bench")
    return C.read_raw(os.path.join(work, "out.raw"))


def reached(row, v):
    """The victim waveform reaches limits.VICTIM_LEVEL of the row's supply (its extreme, V)."""
    lv = limits.VICTIM_LEVEL * float(row["vdd_v"])
    return (bool(v.min() <= lv), float(v.min())) if row["side"] == "n" else (bool(v.max() >= lv), float(v.max()))


def amplitude(b, work):
    """Smallest peak (A, within calib.I_TOL) whose pulse takes the victim to its level."""
    runs = itertools.count()

    def pred(ipk):
        d = simulate(b, ipk, T_FAULT + T_REACH, [b.victim], os.path.join(work, "reach%d" % next(runs)))
        return reached(b.row, d["v(%s)" % b.victim.lower()])[0]
    m = float(b.row["ipk_ua_measured"]) * 1e-6
    ipk, _ = search.bisect(pred, m / BRACKET, m * BRACKET, rel_tol=calib.I_TOL)
    if ipk is None or ipk <= m / BRACKET * (1 + 1e-9):   # not bracketed: the whole range
        ipk, _ = search.bisect(pred, *calib.I_RANGE, rel_tol=calib.I_TOL)
    if ipk is None:
        raise RuntimeError("no amplitude in %s A takes %s to its level" % (calib.I_RANGE, b.victim))
    return ipk


def judge(row, d, victim, lim):
    """[(gate, ok, what)] of the flag run and its measured numbers. lim: window (s), flag (V)."""
    side = row["side"]
    t = d["time"]
    f, other = d["v(%s)" % FLAG[side].lower()], d["v(%s)" % FLAG["p" if side == "n" else "n"].lower()]
    w, hi = lim["window"], lim["flag"]
    tx = M.first_cross(t, f, hi, T_RESET + 0.1e-9)
    res = {"response_ns": None if tx is None else (tx - T_FAULT) * 1e9,
           "held_min_v": float(f[t >= T_FAULT + w].min()),
           "other_max_v": float(other[t > T_RESET + 0.1e-9].max())}
    ok_v, res["victim_extreme_v"] = reached(row, d["v(%s)" % victim.lower()])
    well = d["v(%s)" % WELL[side].lower()]
    w0 = well[t < T_FAULT][-1]
    res["well_step_mv"] = float(1e3 * np.abs(well[t >= T_FAULT] - w0).max())
    latched = tx is not None and T_FAULT <= tx <= T_FAULT + w and res["held_min_v"] > hi
    return [("victim", ok_v, "the pulse takes %s to %.0f %% of %s V (extreme %.4f V)"
             % (row["victim"], 100 * limits.VICTIM_LEVEL, row["vdd_v"], res["victim_extreme_v"])),
            ("latched", latched, "%s rises within %.3f ns of the fault and stays set (%s ns; held min "
             "%.4f V, level %.4f V; well moved %.1f mV)"
             % (FLAG[side], w * 1e9, "never" if tx is None else "%.3f" % res["response_ns"],
                res["held_min_v"], hi, res["well_step_mv"])),
            ("other_low", res["other_max_v"] < hi, "the other flag stays low (max %.4f V, level %.4f V)"
             % (res["other_max_v"], hi))], res


def limit_cases(row, d, victim, lim, res):
    """[(name, ok)]: each gate just inside its limit passes, just outside fails."""
    out = []

    def verdict(gate, moved):
        return [ok for g, ok, _ in judge(row, d, victim, dict(lim, **moved))[0] if g == gate][0]
    if res["response_ns"] is not None:
        t = res["response_ns"] * 1e-9
        out += [("window %g %% above the response passes" % (100 * WINDOW_MARGIN),
                 verdict("latched", {"window": t * (1 + WINDOW_MARGIN)})),
                ("window %g %% below the response fails" % (100 * WINDOW_MARGIN),
                 not verdict("latched", {"window": t * (1 - WINDOW_MARGIN)}))]
    out += [("flag level 1 mV below the held flag passes",
             verdict("latched", {"flag": res["held_min_v"] - LEVEL_MARGIN_V})),
            ("flag level 1 mV above the held flag fails",
             not verdict("latched", {"flag": res["held_min_v"] + LEVEL_MARGIN_V})),
            ("flag level 1 mV above the other flag passes",
             verdict("other_low", {"flag": res["other_max_v"] + LEVEL_MARGIN_V})),
            ("flag level 1 mV below the other flag fails",
             not verdict("other_low", {"flag": res["other_max_v"] - LEVEL_MARGIN_V}))]
    return out


def amplitude_ok(ipk_ua, doc_ua, tol=DOC_IPK_TOL):
    """The bisected amplitude is the documented one within tol (relative)."""
    return abs(ipk_ua / doc_ua - 1) <= tol


def amplitude_cases(ipk_ua):
    """[(name, ok)]: a documented amplitude 0.99 x tol away passes, 1.01 x tol away fails."""
    return [("documented amplitude %+.3f %% away %s" % (100 * f * DOC_IPK_TOL, "passes" if f_in else "fails"),
             amplitude_ok(ipk_ua, ipk_ua * (1 + f * DOC_IPK_TOL)) == f_in)
            for f, f_in in ((0.99, True), (-0.99, True), (1.01, False), (-1.01, False))]


def documented_row(path, k):
    """Row k of the documented table (its flag: latched or missed)."""
    rows = [r for r in csv.DictReader(open(path)) if r.get("row") == str(k)]
    if len(rows) != 1 or rows[0].get("flag") not in ("latched", "missed"):
        raise C.entry.Error("%s: no row %d with flag latched or missed" % (path, k))
    return rows[0]


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawTextHelpFormatter)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--subckt", default="yb_monitored")
    ap.add_argument("--gds", required=True, help="hierarchical GDS of yb_monitored (well sizes)")
    ap.add_argument("--case", required=True, help="conditions.csv of the case")
    ap.add_argument("--row", type=int, required=True, help="row number, from 1, comments skipped")
    ap.add_argument("--work", required=True)
    ap.add_argument("--json")
    ap.add_argument("--documented", help="table of the verdicts measured and documented (reports/sensor/slow_supply.csv)")
    ap.add_argument("--limit-cases", action="store_true")
    ap.add_argument("--plant-ipk-scale", type=float, default=1.0)
    a = ap.parse_args()
    C.entry.check(files=[("case", a.case), ("documented table", a.documented)])  # no kit or layout yet
    rows = read_rows(a.case)
    if not 1 <= a.row <= len(rows):
        raise C.entry.Error("--row %d: the case has rows 1..%d" % (a.row, len(rows)))
    row = rows[a.row - 1]
    if row["side"] not in FLAG or row["corner"] not in ("tt", "ss", "ff"):
        raise C.entry.Error("row %d: side %r / corner %r unknown" % (a.row, row["side"], row["corner"]))
    chain, n_stage = victim_of(row["victim"])
    doc = documented_row(a.documented, a.row) if a.documented else None
    C.entry.check(kit=True, files=[("netlist", a.netlist), ("GDS", a.gds)], scratch=[a.work],
                  outputs=[a.json], gds_cells=[(a.gds, ["yb_chains_iso", "yb_bbics_n"])])
    ports, body, _ = M.inline_netlist(a.netlist, a.subckt)
    victim = M.chain_node(M.devices(body), chain, n_stage)
    b = Bench(row, well_junctions.measure(a.gds), body, ports, victim)
    print("row %d: %s side, %s %s C, %s V, victim %s = %s, tr %s ps tf %s ps" % (
        a.row, row["side"], row["corner"], row["temp_c"], row["vdd_v"], row["victim"], victim,
        row["tr_ps"], row["tf_ps"]))
    work = os.path.abspath(a.work)
    ipk = amplitude(b, work)
    print("amplitude on this extraction: %.2f uA (the case measured %s uA on the landed layout)"
          % (ipk * 1e6, row["ipk_ua_measured"]))
    ipk_run = ipk * a.plant_ipk_scale
    if a.plant_ipk_scale != 1.0:
        print("planted: the flag run's pulse is %g x the amplitude (%.2f uA)" % (a.plant_ipk_scale, ipk_run * 1e6))
    d = simulate(b, ipk_run, T_FAULT + T_HELD, [FLAG["n"], FLAG["p"], WELL[row["side"]], victim],
                 os.path.join(work, "flag"))
    vdd = float(row["vdd_v"])
    lim = {"window": limits.WINDOW_S, "flag": limits.FLAG_LEVEL * vdd}
    gates, res = judge(row, d, victim, lim)
    res["latched"] = [ok for g, ok, _ in gates if g == "latched"][0]
    target = row["flag_expected"].strip()
    want = (doc["flag"] if doc else target) == "latched"
    fails = 0
    for g, ok, what in gates:
        if g == "latched":
            ok = ok == want
            what += " (target, the case: %s; expected here: %s)" % (
                target, "%s as documented in %s" % (doc["flag"], a.documented) if doc else target)
        print("%s: %s" % ("PASS" if ok else "FAIL", what))
        fails += not ok
    if doc:
        ok = amplitude_ok(ipk * 1e6, float(doc["ipk_ua"]))
        print("%s: amplitude %.2f uA is the documented %s uA within %g %%"
              % ("PASS" if ok else "FAIL", ipk * 1e6, doc["ipk_ua"], 100 * DOC_IPK_TOL))
        fails += not ok
    if a.limit_cases:
        for name, ok in limit_cases(row, d, victim, lim, res) + (amplitude_cases(ipk * 1e6) if doc else []):
            print("%s: limit case: %s" % ("PASS" if ok else "FAIL", name))
            fails += not ok
    res.update({k: row[k] for k in ("side", "corner", "temp_c", "victim", "flag_expected")})
    res.update({"row": a.row, "ipk_ua": ipk * 1e6, "ipk_ua_case": float(row["ipk_ua_measured"]),
                "vdd_v": vdd, "pass": fails == 0})
    if a.json:
        C.write_json(a.json, res)
    print("case row %d: %s" % (a.row, "PASS" if not fails else "FAIL (%d)" % fails))
    return 1 if fails else 0


if __name__ == "__main__":
    C.entry.run(main)
