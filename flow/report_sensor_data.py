#!/usr/bin/env python3
"""The sensor-layout report's data tables from what the suite's sim/sensor_pex checks ran.

  report_sensor_data.py --results DIR --out-dir D [--design DP.json] [--pulses P.csv]

DIR holds the JSON that flow/sensor_pex_record.py wrote beside each check (the bench calls
and their results). Writes response.csv, reset.csv, noise.csv and leakage.csv in
char/sensor/point.py's columns and number formats (the formats of the committed
reports/sensor/layout/*.csv), for the conditions the checks ran; only the calls at the
design point and, for the response and reset, at the calibrated pulse count. A condition
recorded twice with different results is an error, never a choice.
"""
import argparse
import csv
import glob
import json
import os
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "char", "sensor"))
import limits  # noqa: E402  (flag level: the checks' and point.py's judgement)
from bench import VDD  # noqa: E402
CORNER_ORDER = ("tt", "ss", "ff")
HEADERS = {
    "response": ["side", "corner", "temp_c", "X", "Y", "ipk_ua", "flagged", "t_resp_ns",
                 "well_step_mv"],
    "reset": ["side", "corner", "temp_c", "flag_before_v", "flag_after_max_v", "cleared"],
    "noise": ["side", "corner", "temp_c", "edges", "flag_max_v", "well_dev_mv", "i_block_ua",
              "clear"],
    "leakage": ["side", "corner", "temp_c", "i_awake_na", "i_sleep_na", "ratio",
                "i_block_leak_na"],
}


def read_pulses(path):
    with open(path) as f:
        return {(r["side"], r["corner"], float(r["temp_c"])): float(r["ipk_ua"]) * 1e-6
                for r in csv.DictReader(f)}


def response_row(s, c, t, dp, ipk, r):
    return [s, c, "%g" % t, "%g" % dp[0], "%g" % dp[1], "%.2f" % (ipk * 1e6), int(r["flagged"]),
            "" if r["t_resp"] is None else "%.3f" % (r["t_resp"] * 1e9),
            "%.1f" % (r["well_step"] * 1e3)]


def reset_row(s, c, t, r):
    lv = limits.FLAG_LEVEL * VDD
    return [s, c, "%g" % t, "%.3f" % r["before"], "%.3f" % r["after_max"],
            int(r["before"] > lv and r["after_max"] < lv)]


def noise_row(s, c, t, r):
    return [s, c, "%g" % t, r["edges"], "%.3f" % r["flag_max"], "%.2f" % (r["well_dev"] * 1e3),
            "%.1f" % (r["i_block"] * 1e6), int(r["flag_max"] < limits.FLAG_LEVEL * VDD)]


def leakage_row(s, c, t, aw, sl):
    return [s, c, "%g" % t, "%.3f" % (aw["i_sensor"] * 1e9), "%.4f" % (sl["i_sensor"] * 1e9),
            "%.1f" % (aw["i_sensor"] / sl["i_sensor"]), "%.4f" % (aw["i_block"] * 1e9)]


def collect(calls, dp, ipk):
    """-> {(table, side, corner, temp[, sleep]): result} from the recorded bench calls."""
    got = {}

    def put(k, r):
        if k in got and got[k] != r:
            raise ValueError("%s recorded twice with different results" % (k,))
        got[k] = r
    for c in calls:
        s, corner, t, args = c["side"], c["corner"], c["temp_c"], c["args"]
        if s not in dp or args[:2] != list(dp[s]):
            continue
        k = (s, corner, t)
        if c["fn"] == "flag_run" and args[2] == ipk.get(k):
            put(("response",) + k, c["result"])
        elif c["fn"] == "reset_clears" and args[2] == ipk.get(k):
            put(("reset",) + k, c["result"])
        elif c["fn"] == "noise":
            put(("noise",) + k, c["result"])
        elif c["fn"] == "supply":
            put(("supply",) + k + (bool(args[2]),), c["result"])
    return got


def tables(got, dp, ipk):
    order = lambda k: (k[1], CORNER_ORDER.index(k[2]), k[3])
    out = {t: [] for t in HEADERS}
    for k in sorted(got, key=order):
        table, s, c, t = k[:4]
        r = got[k]
        if table == "response":
            out[table].append(response_row(s, c, t, dp[s], ipk[(s, c, t)], r))
        elif table == "reset":
            out[table].append(reset_row(s, c, t, r))
        elif table == "noise":
            out[table].append(noise_row(s, c, t, r))
        elif table == "supply" and not k[4] and ("supply", s, c, t, True) in got:
            out["leakage"].append(leakage_row(s, c, t, r, got[("supply", s, c, t, True)]))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--results", required=True)
    ap.add_argument("--out-dir", required=True)
    ap.add_argument("--design", default=os.path.join(ROOT, "reports", "sensor", "design_point.json"))
    ap.add_argument("--pulses", default=os.path.join(ROOT, "reports", "sensor", "pulse_amplitudes.csv"))
    a = ap.parse_args(argv)
    files = sorted(glob.glob(os.path.join(a.results, "*.json")))
    if not files:
        print("report_sensor_data: no results in %s (run the sim/sensor_pex checks)" % a.results)
        return 1
    d = json.load(open(a.design))
    dp = {s: (float(d[s]["X"]), float(d[s]["Y"])) for s in ("n", "p")}
    ipk = read_pulses(a.pulses)
    calls = [c for f in files for c in json.load(open(f))["calls"]]
    out = tables(collect(calls, dp, ipk), dp, ipk)
    os.makedirs(a.out_dir, exist_ok=True)
    for name, rows in out.items():
        with open(os.path.join(a.out_dir, name + ".csv"), "w", newline="") as f:
            w = csv.writer(f)
            w.writerow(HEADERS[name])
            w.writerows(rows)
        print("wrote %s (%d rows)" % (os.path.join(a.out_dir, name + ".csv"), len(rows)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
