#!/usr/bin/env python3
"""Transient simulation of a structure's extracted netlist (Magic PEX) with ngspice.

  structure_sim.py chains --netlist N --subckt S --corner tt|ss --temp T --devices NMOS,PMOS
      Every chain input IN<k> gets a pulse; each OUT<k> (ten inversions: in phase) must
      follow it, reaching 90 % of VDD after the rise and 10 % after the fall. Prints the
      50 %-to-50 % chain delays.
  structure_sim.py ring --netlist N --subckt S --corner tt|ss --temp T --devices NMOS,PMOS
      [--bias NAME:VPW:VNW_OFFSET ...]  EN rises at 1 ns; OUT must stay still before it and
      oscillate after (at least three periods between 2 and 8 ns). Prints the frequency for each bulk bias (VPW in V; VNW = VDD + offset).

  structure_sim.py shiftreg --netlist N --subckt S --corner tt|ss --temp T --devices NMOS,PMOS
      [--period NS] [--stages N] [--no-skew]  PRBS pattern through the chain, asynchronous reset of every
      stage (char/shiftreg_bench.py).

The netlist must hold the stated device counts (a misread well would drop devices).
Supplies: VDD at the corner's voltage (tt 1.20 V, ss 1.08 V, as the Liberty corners), VSS 0;
VNW = VDD and VPW = 0 unless biased. --json writes the numbers.
Default tran steps (cap on the internal step): 10 ps for the chains, 4 ps for the ring. Against
2 ps / 1 ps (tt, 27 C) they moved chain delays by at most 1.2 ps (0.4 %) and the ring frequency
by 0.1 %, at a third of the CPU time, so every corner and temperature stays in CI. Shift
register: 20 ps; against 10 ps (ss, -40 C) CLK->Q moved by 1 ps (0.2 %), skew and leaf->Q not
at all, at 64 % of the CPU time (116 s against 182 s).
"""
import argparse
import json
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common as C  # noqa: E402
import shiftreg_bench  # noqa: E402

LOAD_FF = 5.0  # each output drives this (a pad buffer input is larger; the ring has a buffer)


def device_counts(netlist):
    text = open(netlist).read()
    return (len(re.findall(r"\ssg13_lv_nmos\s", text)), len(re.findall(r"\ssg13_lv_pmos\s", text)))


def header(corner, temp):
    kit = C.kit_root()
    return ["* structure bench", ".control", "set num_threads=1",
            "pre_osdi %s" % os.path.join(kit, "libs.tech/ngspice/osdi/psp103.osdi"), ".endc",
            ".lib %s %s" % (os.path.join(kit, "libs.tech/ngspice/models/cornerMOSlv.lib"),
                            C.CORNERS[corner]["section"]),
            ".temp %g" % temp, ".options nomod", ".include %s" % os.path.abspath(ARGS.netlist)]


def crossings(t, v, level, rising):
    a, b = v[:-1] - level, v[1:] - level
    idx = np.where((a < 0) & (b >= 0))[0] if rising else np.where((a > 0) & (b <= 0))[0]
    return [t[i] + (t[i + 1] - t[i]) * (-a[i]) / (b[i] - a[i]) for i in idx]


def simulate(lines, name, signals, tstop, step):
    work = os.path.abspath(ARGS.work)
    raw = os.path.join(os.path.abspath(work), name + ".raw")
    lines = lines + [".control", "tran %s %s" % (step, tstop),
                     "write %s %s" % (raw, " ".join("v(%s)" % s for s in signals)),
                     ".endc", ".end"]
    C.run_ngspice("\n".join(lines) + "\n", work, name)
    data = C.read_raw(raw)
    return data["time"], {s: data["v(%s)" % s.lower()] for s in signals}


def chains(ports, vdd):
    ins = sorted(p for p in ports if re.match(r"IN\d+$", p))
    outs = ["OUT" + p[2:] for p in ins]
    lines = header(ARGS.corner, ARGS.temp)
    lines += ["VDD VDD 0 %g" % vdd, "VSS VSS 0 0"]
    if "VNW" in ports:
        lines += ["VNW VNW 0 %g" % vdd, "VPW VPW 0 0"]
    # 0 -> VDD at 0.5 ns, back at 3 ns; 20 ps edges
    for p in ins:
        lines.append("V%s %s 0 PULSE(0 %g 0.5n 20p 20p 2.5n 10n)" % (p, p, vdd))
    for o in outs:
        lines.append("C%s %s 0 %gf" % (o, o, LOAD_FF))
    lines.append("XDUT %s %s" % (" ".join(ports), ARGS.subckt))
    t, v = simulate(lines, "chains", ins + outs, "6n", ARGS.step or "10p")
    half, res, bad = vdd / 2, {}, []
    for i, o in zip(ins, outs):
        ri, fi = crossings(t, v[i], half, True), crossings(t, v[i], half, False)
        ro, fo = crossings(t, v[o], half, True), crossings(t, v[o], half, False)
        high = v[o][(t > 2.5e-9) & (t < 2.9e-9)]
        low = v[o][t > 5.5e-9]
        if len(ro) != 1 or len(fo) != 1 or high.min() < 0.9 * vdd or low.max() > 0.1 * vdd:
            bad.append(o)
            continue
        res[o] = {"rise_ps": (ro[0] - ri[0]) * 1e12, "fall_ps": (fo[0] - fi[0]) * 1e12}
    for o, d in sorted(res.items(), key=lambda kv: int(kv[0][3:])):
        print("  %-6s rise %6.1f ps  fall %6.1f ps" % (o, d["rise_ps"], d["fall_ps"]))
    if bad:
        print("chains: FAIL, outputs not following their input: %s" % ", ".join(bad))
        return 1, res
    r = [d["rise_ps"] for d in res.values()] + [d["fall_ps"] for d in res.values()]
    print("chains %s %g C: %d chains propagate, delay %.1f..%.1f ps (10 stages)"
          % (ARGS.corner, ARGS.temp, len(res), min(r), max(r)))
    return 0, res


def ring(ports, vdd):
    res, bad = {}, []
    for spec in ARGS.bias:
        name, vpw, vnw_off = spec.split(":")
        lines = header(ARGS.corner, ARGS.temp)
        lines += ["VDD VDD 0 %g" % vdd, "VSS VSS 0 0", "VPW VPW 0 %s" % vpw,
                  "VNW VNW 0 %g" % (vdd + float(vnw_off)),
                  "VEN EN 0 PULSE(0 %g 1n 20p 20p 1 2)" % vdd, "COUT OUT 0 %gf" % LOAD_FF,
                  "XDUT %s %s" % (" ".join(ports), ARGS.subckt)]
        t, v = simulate(lines, "ring_" + name, ["OUT", "EN"], "8n", ARGS.step or "4p")
        up = crossings(t, v["OUT"], vdd / 2, True)
        before = [x for x in up if x < 1e-9]
        steady = [x for x in up if x > 2e-9]
        if before or len(steady) < 3:
            bad.append(name)
            print("  %-8s no clean oscillation (%d edges before EN, %d after 2 ns)"
                  % (name, len(before), len(steady)))
            continue
        f = 1.0 / np.mean(np.diff(steady))
        res[name] = {"vpw_v": float(vpw), "vnw_v": vdd + float(vnw_off), "freq_mhz": f / 1e6}
        print("  %-8s VPW %+.2f V VNW %.2f V: %.1f MHz" % (name, float(vpw), vdd + float(vnw_off), f / 1e6))
    if bad:
        print("ring: FAIL (%s)" % ", ".join(bad))
        return 1, res
    # Forward bias lowers |Vt| and must speed the ring up; reverse bias slows it.
    f0 = res.get("nominal", {}).get("freq_mhz")
    order = [(n, r["freq_mhz"]) for n, r in res.items()]
    wrong = [n for n, f in order if f0 and ((n.startswith("fbb") and f <= f0) or
                                            (n.startswith("rbb") and f >= f0))]
    if wrong:
        print("ring: FAIL (bias moved the frequency the wrong way: %s)" % ", ".join(wrong))
        return 1, res
    print("ring %s %g C: oscillates; %s" % (ARGS.corner, ARGS.temp, ", ".join(
        "%s %.0f MHz" % (n, f) for n, f in order)))
    return 0, res


def main():
    global ARGS
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawTextHelpFormatter)
    ap.add_argument("mode", choices=["chains", "ring", "shiftreg"])
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--subckt", required=True)
    ap.add_argument("--corner", choices=["tt", "ss"], required=True)
    ap.add_argument("--temp", type=float, required=True)
    ap.add_argument("--devices", required=True, help="expected NMOS,PMOS counts")
    ap.add_argument("--bias", action="append", default=[],
                    help="NAME:VPW:VNW_OFFSET (ring); names fbb*/rbb* are checked for direction")
    ap.add_argument("--period", type=float, default=1.0, help="shiftreg: CLK period (ns)")
    ap.add_argument("--stages", type=int, default=16, help="shiftreg: chain length")
    ap.add_argument("--no-skew", action="store_true",
                    help="shiftreg: do not probe the clock leaves (R+C netlists split them)")
    ap.add_argument("--step", help="ngspice tran step (caps the internal step)")
    ap.add_argument("--work", required=True)
    ap.add_argument("--json")
    ARGS = ap.parse_args()
    C.entry.check(kit=True, files=[("netlist", ARGS.netlist)], scratch=[ARGS.work],
                  outputs=[ARGS.json])
    if ARGS.mode == "ring" and not ARGS.bias:
        ARGS.bias = ["nominal:0:0"]
    want = tuple(int(x) for x in ARGS.devices.split(","))
    if len(want) != 2:
        raise C.entry.Error("--devices %s: want NMOS,PMOS" % ARGS.devices)
    for spec in ARGS.bias:
        f = spec.split(":")
        if len(f) != 3 or not all(re.fullmatch(r"[-+]?[0-9.]+", x) for x in f[1:]):
            raise C.entry.Error("--bias %s: want NAME:VPW:VNW_OFFSET (volts)" % spec)
    # an unknown subcircuit is bad input (exit 2), not a verdict on the netlist
    _, ports = C.read_subckt_ports(ARGS.netlist, ARGS.subckt)
    got = device_counts(ARGS.netlist)
    if got != want:
        print("%s: FAIL, netlist holds %d NMOS / %d PMOS, expected %d / %d"
              % (ARGS.subckt, got[0], got[1], want[0], want[1]))
        return 1
    vdd = C.CORNERS[ARGS.corner]["vdd"]
    if ARGS.mode == "shiftreg":
        rc, res = shiftreg_bench.run(ARGS, header(ARGS.corner, ARGS.temp), simulate, ports, vdd,
                                     ARGS.stages)
    else:
        rc, res = (chains if ARGS.mode == "chains" else ring)(ports, vdd)
    if ARGS.json:
        C.write_json(ARGS.json, {"structure": ARGS.subckt, "corner": ARGS.corner,
                                 "temp_c": ARGS.temp, "vdd": vdd, "pass": rc == 0, "result": res,
                                 "devices_nmos_pmos": list(got)})
    return rc


if __name__ == "__main__":
    C.entry.run(main)
