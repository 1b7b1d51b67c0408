#!/usr/bin/env python3
"""Extracted simulation of the WHOLE monitored block yb_monitored (the ten chains and both
sensors, extracted together by Magic) at one corner and temperature.

  monitored_sim.py --netlist N --gds G --corner tt|ss --temp T [--only awake,sleep]
                   [--work D] [--json OUT]

Two decks (VDD 1.2 V at every corner, the supply the sensors were designed and calibrated at;
VBN = 0, VBP = VDD. At the slow library's own 1.08 V the calibrated fault is missed: issue 29,
char/monitored_case.py and GAPS.md):
  awake  RESET 0-1 ns. The calibrated NMOS-side pulse (reports/sensor/pulse_amplitudes.csv,
         char/sensor/fault.py) at 3 ns, out of C0N1 (chain 0, stage 1, NMOS off) into the
         p-well: FLAG_N_SIDE must rise within 20 ns and stay set, FLAG_P_SIDE stay low.
         RESET 80 ns after the pulse (as char/sensor does it): both flags below 10 % VDD.
         (Limits: char/sensor/limits.py, WINDOW_S, FLAG_LEVEL = VDD/2, CLEAR_LEVEL.)
         The PMOS-side pulse 5 ns later, out of the NWell into C0N2: FLAG_P_SIDE must rise
         within 20 ns and stay set, FLAG_N_SIDE stay low. RESET 80 ns after it: both flags
         below 10 % VDD. Then every chain input toggles, 100 input edges in 10 ns (all in
         phase, the well's worst case): both flags must stay below VDD/2, over at least
         limits.NOISE_EDGES_MIN input edges counted in the simulated inputs (VDD/2 crossings,
         all chains summed).
  sleep  SLEEP high, RESET 0-1 ns, both pulses at 3 ns: both flags must stay below VDD/2.
The victims and the wells are found in the extracted netlist by connectivity (C0N1 = drain
of the devices gated by IN0, C0N2 = drain of those gated by C0N1, VPW / VNW = their bulks),
the netlist is inlined at top level under those names, and the well junctions Magic does not
extract are added from the layout (char/well_junctions.py). Exit 1 on any FAIL.
"""
import argparse
import csv
import json
import os
import re
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "sensor"))
import common as C  # noqa: E402
import fault  # noqa: E402
import input_edges  # noqa: E402
import limits  # noqa: E402
import well_junctions  # noqa: E402

VDD = 1.2
T_RESET = 1e-9
T_FAULT_N = 3e-9
T_RESET1 = T_FAULT_N + 80e-9      # the well is back at its tie (12-24 ns time constant)
T_FAULT_P = T_RESET1 + 5e-9
WINDOW = limits.WINDOW_S
T_RESET2 = T_FAULT_P + 80e-9
T_SWITCH, SWITCH_PERIOD, SWITCH_EDGES = T_RESET2 + 4e-9, 2e-9, 10   # per input: 100 in all
T_END_AWAKE = T_SWITCH + SWITCH_EDGES / 2 * SWITCH_PERIOD + 3e-9
T_END_SLEEP = T_FAULT_N + WINDOW
STEP = "50p"   # cap on the internal step; the pulse's PWL samples are breakpoints


def join_lines(text):
    return re.sub(r"\n\+", " ", text).splitlines()


def devices(lines):
    """(name, d, g, s, b, model) of every MOS instance line."""
    out = []
    for ln in lines:
        w = ln.split()
        if len(w) >= 6 and w[0][:1].upper() == "X" and w[5].startswith("sg13_lv_"):
            out.append(tuple(w[:6]))
    return out


def one(values, what):
    v = set(values)
    if len(v) != 1:
        raise ValueError("%s: expected one net, found %s" % (what, sorted(v)))
    return v.pop()


def stage(devs, gate):
    """(output, NMOS bulk, PMOS bulk) of the chain inverter gated by the net gate."""
    ds = [d for d in devs if d[2] == gate]
    if len(ds) != 2:
        raise ValueError("%d devices gated by %s, expected an inverter" % (len(ds), gate))
    # source on a rail, drain the output (Magic may write either terminal first)
    outs = [d[1] if d[3] in ("VDD", "VSS") else d[3] for d in ds]
    nm = [d for d in ds if d[5] == "sg13_lv_nmos"]
    pm = [d for d in ds if d[5] == "sg13_lv_pmos"]
    return one(outs, "output of the stage gated by " + gate), nm[0][4], pm[0][4]


def chain_node(devs, chain, n_stage):
    """Net of the n_stage-th inverter's output of chain `chain`, counted from its IN<chain>."""
    net = "IN%d" % chain
    for _ in range(n_stage):
        net = stage(devs, net)[0]
    return net


def find_nets(devs):
    """C0N1, C0N2, VPW, VNW of the extracted netlist, by connectivity from IN0."""
    c0n1, vpw, vnw = stage(devs, "IN0")
    c0n2, vpw2, vnw2 = stage(devs, c0n1)
    return {"C0N1": c0n1, "C0N2": c0n2, "VPW": one([vpw, vpw2], "p-well"),
            "VNW": one([vnw, vnw2], "NWell")}


def inline_netlist(path, subckt):
    """The subcircuit's body at top level, its victim and well nets renamed; its ports."""
    lines = join_lines(open(path).read())
    ports, body, inside = None, [], False
    for ln in lines:
        w = ln.split()
        if w and w[0].lower() == ".subckt" and w[1].lower() == subckt.lower():
            ports, inside = w[2:], True
        elif w and w[0].lower() == ".ends" and inside:
            inside = False
        elif inside:
            body.append(ln)
    if ports is None:
        raise ValueError("no .subckt %s in %s" % (subckt, path))
    nets = find_nets(devices(body))
    ren = {v: k for k, v in nets.items()}
    for k, v in nets.items():
        if v in ports and v != k:
            raise ValueError("%s is the port %s" % (k, v))
    out = []
    for ln in body:
        out.append(" ".join(ren.get(t, t) for t in ln.split()))
    return ports, out, nets


def pulses(path, side, corner, temp):
    for r in csv.DictReader(open(path)):
        if r["side"] == side and r["corner"] == corner and float(r["temp_c"]) == temp:
            return float(r["ipk_ua"]) * 1e-6
    raise ValueError("no pulse for %s %s %g C in %s" % (side, corner, temp, path))


def pwl(vdd, *edges):
    """PWL text from (t_on, t_off) windows high at vdd, 50 ps edges."""
    pts = ["0 0"]
    for on, off in edges:
        pts += ["%g 0" % on, "%g %g" % (on + 50e-12, vdd), "%g %g" % (off, vdd),
                "%g 0" % (off + 50e-12)]
    return "PWL(%s)" % " ".join(pts)


def model_lines(corner, temp):
    """The kit's PSP models and diodes at this corner and temperature, one ngspice thread."""
    kit = C.kit_root()
    return [".control", "set num_threads=1",
            "pre_osdi %s" % os.path.join(kit, "libs.tech/ngspice/osdi/psp103.osdi"), ".endc",
            ".lib %s mos_%s" % (os.path.join(kit, "libs.tech/ngspice/models/cornerMOSlv.lib"), corner),
            ".lib %s dio_%s" % (os.path.join(kit, "libs.tech/ngspice/models/cornerDIO.lib"), corner),
            ".temp %g" % float(temp), ".options nomod"]


def deck(a, body, ports, mode):
    L = ["* yb_monitored %s %s %g V %g C" % (mode, a.corner, VDD, a.temp)] + model_lines(a.corner, a.temp)
    L += ["VDD VDD 0 %g" % VDD, "VSS VSS 0 0", "VBN VBN 0 0", "VBP VBP 0 %g" % VDD]
    L += well_junctions.spice_lines(a.wells, "VPW", "VNW", "VDD", "VSS", VDD)
    ins = sorted((p for p in ports if re.match(r"IN\d+$", p)), key=lambda p: int(p[2:]))
    outs = ["OUT" + p[2:] for p in ins]
    for o in outs:
        L.append("C%s %s 0 5f" % (o, o))
    ipk_n, ipk_p = pulses(a.pulses, "n", a.corner, a.temp), pulses(a.pulses, "p", a.corner, a.temp)
    if mode == "awake":
        half = SWITCH_PERIOD / 2
        sw = "PULSE(0 %g %g 30p 30p %g %g %d)" % (VDD, T_SWITCH, half - 30e-12, SWITCH_PERIOD,
                                                 SWITCH_EDGES // 2)
        L += ["V%s %s 0 %s" % (p, p, sw) for p in ins]
        L += ["VSLEEP SLEEP 0 0", "VRESET RESET 0 %s" % pwl(VDD, (0, T_RESET), (T_RESET1, T_RESET1 + 1e-9),
                                                                (T_RESET2, T_RESET2 + 1e-9))]
        L.append(fault.source_line("IFAULTN", "C0N1", "VPW", ipk_n, T_FAULT_N))
        L.append(fault.source_line("IFAULTP", "VNW", "C0N2", ipk_p, T_FAULT_P))
        tstop = T_END_AWAKE
    else:
        L += ["V%s %s 0 0" % (p, p) for p in ins]
        L += ["VSLEEP SLEEP 0 %g" % VDD, "VRESET RESET 0 %s" % pwl(VDD, (0, T_RESET))]
        L.append(fault.source_line("IFAULTN", "C0N1", "VPW", ipk_n, T_FAULT_N))
        L.append(fault.source_line("IFAULTP", "VNW", "C0N2", ipk_p, T_FAULT_N))
        tstop = T_END_SLEEP
    L += ["* yb_monitored, extracted, inlined"] + body
    # every chain input: the switching gate counts the edges they made (judge_awake)
    sv = ["FLAG_N_SIDE", "FLAG_P_SIDE", "VPW", "VNW", "C0N1", "C0N2", "OUT0"] + ins
    L += [".control", "set filetype=binary", "save %s i(VDD)" % " ".join("v(%s)" % s for s in sv),
          "tran %s %g" % (STEP, tstop), "write out.raw", ".endc", ".end"]
    return "\n".join(L) + "\n", ipk_n, ipk_p


def first_cross(t, v, level, after, rising=True):
    m = t >= after
    idx = np.where(v[m] >= level)[0] if rising else np.where(v[m] <= level)[0]
    return float(t[m][idx[0]]) if len(idx) else None


def run(a, body, ports, mode):
    text, ipk_n, ipk_p = deck(a, body, ports, mode)
    work = os.path.join(os.path.abspath(a.work), mode)
    os.makedirs(work, exist_ok=True)
    t0 = time.time()
    C.run_ngspice(text, work, "bench")
    d = C.read_raw(os.path.join(work, "out.raw"))
    return d, ipk_n, ipk_p, time.time() - t0


def limits_default():
    """The gates' limits (char/sensor/limits.py): window (s), flag and clear levels (V), the
    edges OUT0 must make while the chains switch, the least input edges of the switching run.
    The limit cases pass moved copies."""
    return {"window": WINDOW, "flag": limits.FLAG_LEVEL * VDD, "clear": limits.CLEAR_LEVEL * VDD,
            "out0_edges": SWITCH_EDGES, "min_edges": limits.NOISE_EDGES_MIN}


def judge_awake(d, ipk_n, ipk_p, lim):
    """[(gate, ok, what)] of the awake deck and the measured numbers behind them."""
    t = d["time"]
    fn, fp = d["v(flag_n_side)"], d["v(flag_p_side)"]
    w, hi, lo = lim["window"], lim["flag"], lim["clear"]
    out, res = [], {}
    tn = first_cross(t, fn, hi, T_RESET + 0.1e-9)
    res["response_n_ns"] = None if tn is None else (tn - T_FAULT_N) * 1e9
    res["flag_n_held_min_v"] = float(fn[(t > T_FAULT_N + w) & (t < T_RESET1)].min())
    out.append(("n_sets", tn is not None and T_FAULT_N < tn < T_FAULT_N + w and
                res["flag_n_held_min_v"] > hi,
                "NMOS-side pulse %.1f uA sets FLAG_N_SIDE (%s ns, window %.3f ns; held min %.4f V, "
                "level %.4f V)" % (ipk_n * 1e6, "never" if tn is None else "%.3f" % res["response_n_ns"],
                                   w * 1e9, res["flag_n_held_min_v"], hi)))
    early = float(fp[(t > T_RESET + 0.1e-9) & (t < T_RESET1)].max())
    res["flag_p_before_p_fault_v"] = early
    out.append(("p_low_in_n", early < hi, "FLAG_P_SIDE stays low through the NMOS-side pulse "
                "(max %.4f V, level %.4f V)" % (early, hi)))
    mid = (t > T_RESET1 + 3e-9) & (t < T_FAULT_P)
    cl1 = float(max(fn[mid].max(), fp[mid].max()))
    res["flags_after_reset1_v"] = cl1
    out.append(("reset1_clears", cl1 < lo, "RESET clears FLAG_N_SIDE (both flags max %.4f V after "
                "it, level %.4f V)" % (cl1, lo)))
    late = float(fn[(t > T_FAULT_P) & (t < T_RESET2)].max())
    res["flag_n_during_p_fault_v"] = late
    out.append(("n_low_in_p", late < hi, "FLAG_N_SIDE stays low through the PMOS-side pulse "
                "(max %.4f V, level %.4f V)" % (late, hi)))
    tp = first_cross(t, fp, hi, T_FAULT_P)
    res["response_p_ns"] = None if tp is None else (tp - T_FAULT_P) * 1e9
    res["flag_p_held_min_v"] = float(fp[(t > T_FAULT_P + w) & (t < T_RESET2)].min())
    out.append(("p_sets", tp is not None and tp < T_FAULT_P + w and res["flag_p_held_min_v"] > hi,
                "PMOS-side pulse %.1f uA sets FLAG_P_SIDE (%s ns, window %.3f ns; held min %.4f V, "
                "level %.4f V)" % (ipk_p * 1e6, "never" if tp is None else "%.3f" % res["response_p_ns"],
                                   w * 1e9, res["flag_p_held_min_v"], hi)))
    after = (t > T_RESET2 + 3e-9) & (t < T_SWITCH)
    cl = float(max(fn[after].max(), fp[after].max()))
    res["flags_after_reset_v"] = cl
    out.append(("reset2_clears", cl < lo, "RESET clears FLAG_P_SIDE (both flags max %.4f V after "
                "it, level %.4f V)" % (cl, lo)))
    sw = t >= T_SWITCH
    mx = float(max(fn[sw].max(), fp[sw].max()))
    # the input edges the simulation made while the flags are judged: VDD/2 crossings of
    # every chain input the deck saved (all of them), summed over the chains
    ins = sorted((k[2:-1].upper() for k in d if re.fullmatch(r"v\(in\d+\)", k)), key=lambda p: int(p[2:]))
    each = input_edges.per_input(d, ins, VDD / 2, sw)
    n_edges = sum(each.values())
    out0 = d["v(out0)"][sw]
    toggles = int(np.sum(np.abs(np.diff((out0 > VDD / 2).astype(int)))))
    res.update({"switching_input_edges": n_edges, "switching_input_edges_each": each,
                "switching_out0_edges": toggles,
                "switching_flag_max_v": mx,
                "switching_vpw_mv": float(1e3 * np.ptp(d["v(vpw)"][sw])),
                "switching_vnw_mv": float(1e3 * np.ptp(d["v(vnw)"][sw]))})
    out.append(("chains_switch", toggles == lim["out0_edges"],
                "chains switch: OUT0 made %d of %d edges" % (toggles, lim["out0_edges"])))
    out.append(("switching_clear", n_edges >= lim["min_edges"] and mx < hi,
                "no flag while all chains switch (%d input edges simulated, at least %d; flags max %.4f V, "
                "level %.4f V, VPW moved %.1f mV, VNW %.1f mV)" % (n_edges, lim["min_edges"], mx, hi,
                                                                   res["switching_vpw_mv"],
                                                                   res["switching_vnw_mv"])))
    fs = (t > T_FAULT_N) & (t < T_RESET1)
    res["vpw_step_mv"] = float(1e3 * (d["v(vpw)"][fs].max() - d["v(vpw)"][t < T_FAULT_N][-1]))
    fs = (t > T_FAULT_P) & (t < T_FAULT_P + WINDOW)
    res["vnw_step_mv"] = float(1e3 * (d["v(vnw)"][t < T_FAULT_P][-1] - d["v(vnw)"][fs].min()))
    return out, res


def judge_sleep(d, lim):
    t = d["time"]
    fn, fp = d["v(flag_n_side)"], d["v(flag_p_side)"]
    mx = float(max(fn[t > T_RESET + 0.1e-9].max(), fp[t > T_RESET + 0.1e-9].max()))
    return [("sleep_low", mx < lim["flag"], "SLEEP holds both flags low through both pulses "
             "(max %.4f V, level %.4f V)" % (mx, lim["flag"]))], {"sleep_flag_max_v": mx}


def prepare(a):
    """Well sizes, the inlined netlist and its victim and well nets of the arguments' block."""
    a.wells = well_junctions.measure(a.gds)
    ports, body, nets = inline_netlist(a.netlist, a.subckt)
    print("victims and wells: %s" % ", ".join("%s = %s" % kv for kv in nets.items()))
    return ports, body


def arg_parser():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawTextHelpFormatter)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--subckt", default="yb_monitored")
    ap.add_argument("--gds", required=True, help="hierarchical GDS of yb_monitored (well sizes)")
    ap.add_argument("--corner", choices=["tt", "ss", "ff"], required=True)
    ap.add_argument("--temp", type=float, required=True)
    ap.add_argument("--only", default="awake,sleep")
    ap.add_argument("--pulses", default=os.path.join(ROOT, "reports/sensor/pulse_amplitudes.csv"))
    ap.add_argument("--work", required=True)
    ap.add_argument("--json")
    return ap


def main():
    a = arg_parser().parse_args()
    bad = [m for m in a.only.split(",") if m not in ("awake", "sleep")]
    if bad:
        raise C.entry.Error("--only %s: unknown deck %s (awake, sleep)" % (a.only, ", ".join(bad)))
    C.entry.check(kit=True, files=[("netlist", a.netlist), ("GDS", a.gds), ("pulse table", a.pulses)],
                  scratch=[a.work], outputs=[a.json],
                  gds_cells=[(a.gds, ["yb_chains_iso", "yb_bbics_n"])])  # the wells measured
    ports, body = prepare(a)
    res, fails = {"corner": a.corner, "temp_c": a.temp, "vdd": VDD, "wells": a.wells}, []
    ch = a.wells["chains"]
    res["cj_pwell_ff"] = 1e15 * well_junctions.cap_dpwdnw(ch["pwell_area_um2"], ch["pwell_perim_um"], VDD)
    lim = limits_default()
    for mode in a.only.split(","):
        d, ipk_n, ipk_p, secs = run(a, body, ports, mode)
        res["ipk_n_ua"], res["ipk_p_ua"] = ipk_n * 1e6, ipk_p * 1e6
        res[mode + "_cpu_s"] = round(secs, 1)
        gates, measured = judge_awake(d, ipk_n, ipk_p, lim) if mode == "awake" else judge_sleep(d, lim)
        res.update(measured)
        for _, ok, what in gates:
            print("%s: %s" % ("PASS" if ok else "FAIL", what), flush=True)
            if not ok:
                fails.append(what)
        print("  %s deck: %.1f s" % (mode, secs))
    res["pass"] = not fails
    if a.json:
        C.write_json(a.json, res)
    print("monitored %s %g C: %s" % (a.corner, a.temp, "PASS" if not fails else
                                     "FAIL (%d)" % len(fails)))
    return 1 if fails else 0


if __name__ == "__main__":
    C.entry.run(main)
