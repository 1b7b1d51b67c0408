"""Extracted-netlist bench of the shift register (yb_shiftreg), used by structure_sim.py.

Sequence (CLK period T, D and RESET_B change at falling edges, half a period from the
rising edges that sample them):
  1. RESET_B low, then released; 16 PRBS7 bits then 16 ones are shifted in (32 clocks).
     Scan-out Q after clock k must be 0 for k < N (the reset contents) and the bit shifted
     in at clock k - N + 1 from k = N on: the pattern appears after exactly N clocks, and a
     hold race (a bit crossing two stages on one edge) would make it appear early.
  2. The clock stops for two periods; RESET_B pulses low with every stage holding 1: Q must
     fall at once.
  3. D = 1 for N more clocks: Q must stay 0 for N - 1 clocks (each stage was cleared) and
     be 1 after clock N.
Q is read 5 % of a period before each rising edge (levels 10 % / 90 % of VDD).
The two clock-tree leaves (the only nets that are the gate of exactly 2 x 8 devices: the
clock inverters of eight flip-flops) are probed for their skew; CLK -> Q delay at scan-out.
"""
import os
import re

import numpy as np

EDGE = 30e-12       # input ramps
N_PRBS = 16
LOAD_FF = 5.0


def prbs7(n, seed=0x4B):
    """x^7 + x^6 + 1, Fibonacci form: the first n output bits."""
    s, out = seed, []
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        out.append(s & 1)
        s = ((s << 1) | b) & 0x7F
    return out


def leaf_nets(text, fanout):
    """Nets that are the gate of exactly `fanout` devices (X lines: d g s b model)."""
    count = {}
    for line in text.splitlines():
        w = line.split()
        if len(w) > 5 and w[0][:1].upper() == "X" and "sg13_lv_" in w[5]:
            count[w[2]] = count.get(w[2], 0) + 1
    return sorted(n for n, c in count.items() if c == fanout)


def pwl(points, vdd):
    """PWL source text from (time, level 0/1) steps (each change ramps over EDGE)."""
    out, last = ["0 %g" % (points[0][1] * vdd)], points[0][1]
    for t, v in points[1:]:
        if v != last:
            out += ["%.4gn %g" % (t * 1e9, last * vdd), "%.4gn %g" % ((t + EDGE) * 1e9, v * vdd)]
            last = v
    return "PWL(" + " ".join(out) + ")"


def schedule(n, period):
    """Rising-edge times, D steps, RESET_B steps, and the expected Q before each edge."""
    T = period
    bits = prbs7(N_PRBS) + [1] * n
    t0 = 2 * T                                   # first rising edge
    edges1 = [t0 + k * T for k in range(len(bits))]
    d = [(0, 0)] + [(e - T / 2, b) for e, b in zip(edges1, bits)]
    rst = [(0, 0), (t0 - 1.5 * T, 1)]
    # expected Q after edge k (1-based) of phase 1
    expect = []
    for k in range(1, len(bits) + 1):
        expect.append(("shift", k, 0 if k < n else bits[k - n]))
    # phase 2: two idle periods, reset pulse in the middle
    t_stop = edges1[-1] + T / 2
    rst += [(t_stop + 0.5 * T, 0), (t_stop + 1.0 * T, 1)]
    reset_check = t_stop + 1.0 * T - 0.05 * T
    t2 = edges1[-1] + 3 * T
    edges2 = [t2 + k * T for k in range(n)]
    for k in range(1, n + 1):
        expect.append(("after-reset", k, 0 if k < n else 1))
    edges = edges1 + edges2
    clk = [(0, 0)]
    for e in edges:
        clk += [(e, 1), (e + T / 2, 0)]
    tstop = edges[-1] + T
    samples = [e + T - 0.05 * T for e in edges]  # just before the next (or a virtual) edge
    return dict(edges=edges, clk=clk, d=d, rst=rst, expect=expect, samples=samples,
                reset_check=reset_check, tstop=tstop, bits=bits)


def crossings(t, v, level, rising):
    a, b = v[:-1] - level, v[1:] - level
    idx = np.where((a < 0) & (b >= 0))[0] if rising else np.where((a > 0) & (b <= 0))[0]
    return np.array([t[i] + (t[i + 1] - t[i]) * (-a[i]) / (b[i] - a[i]) for i in idx])


def at(t, v, when):
    return float(np.interp(when, t, v))


def run(args, header, simulate, ports, vdd, n_stages):
    """Build, simulate, check. Returns (rc, result dict)."""
    T = args.period * 1e-9
    s = schedule(n_stages, T)
    text = open(args.netlist).read()
    # An R+C extraction splits the leaves into many nodes: --no-skew leaves them unprobed.
    leaves = [] if args.no_skew else leaf_nets(text, 16)
    if len(leaves) != 2 and not args.no_skew:
        print("shiftreg: FAIL, expected two clock-tree leaves (nets gating 16 devices), found %s"
              % (leaves or "none"))
        return 1, {}
    # Copy of the netlist with the leaves named, so that ngspice can save them.
    for k, net in enumerate(leaves):
        text = re.sub(r"(?<=\s)%s(?=\s)" % re.escape(net), "ckleaf%d" % k, text)
    os.makedirs(args.work, exist_ok=True)
    local = os.path.join(os.path.abspath(args.work), "dut.spice")
    open(local, "w").write(text)
    lines = [ln if not ln.startswith(".include") else ".include %s" % local for ln in header]
    lines += ["VDD VDD 0 %g" % vdd, "VSS VSS 0 0",
              "VCLK CLK 0 %s" % pwl(s["clk"], vdd), "VD D 0 %s" % pwl(s["d"], vdd),
              "VRB RESET_B 0 %s" % pwl(s["rst"], vdd), "CQ Q 0 %gf" % LOAD_FF,
              "XDUT %s %s" % (" ".join(ports), args.subckt)]
    sig = ["CLK", "D", "RESET_B", "Q"] + ["xdut.ckleaf%d" % k for k in range(len(leaves))]
    t, v = simulate(lines, "shiftreg", sig, "%gn" % (s["tstop"] * 1e9), args.step or "20p")
    q = v["Q"]
    bad = []
    for (phase, k, want), ts in zip(s["expect"], s["samples"]):
        got = at(t, q, ts)
        ok = got < 0.1 * vdd if want == 0 else got > 0.9 * vdd
        if not ok:
            bad.append("%s clock %d: Q %.2f V, want %d" % (phase, k, got, want))
    before = at(t, q, s["edges"][0] - 0.05 * T)
    if before > 0.1 * vdd:
        bad.append("after the first reset: Q %.2f V" % before)
    rq = at(t, q, s["reset_check"])
    if rq > 0.1 * vdd:
        bad.append("reset pulse with all stages at 1: Q %.2f V" % rq)
    half = vdd / 2
    ck = crossings(t, v["CLK"], half, True)
    l0 = crossings(t, v["xdut.ckleaf0"], half, True) if leaves else ck
    l1 = crossings(t, v["xdut.ckleaf1"], half, True) if leaves else ck
    qe = np.sort(np.concatenate([crossings(t, q, half, True), crossings(t, q, half, False)]))
    res = {"stages": n_stages, "period_ns": args.period, "clocks": len(s["edges"]),
           "pattern": "".join(map(str, s["bits"][:N_PRBS]))}
    if len(ck) == len(l0) == len(l1) == len(s["edges"]):
        later = np.maximum(l0, l1)
        if leaves:
            res["leaf_skew_ps_max"] = float(np.abs(l0 - l1).max() * 1e12)
            res["clk_to_leaf_ps"] = float(np.mean(np.minimum(l0, l1) - ck) * 1e12)
        # Q moves after a rising edge: delay from CLK and from the later leaf (the
        # capture side of the one stage that crosses from one leaf to the other)
        cq, lq = [], []
        for x in qe:
            i = np.searchsorted(ck, x) - 1
            if i >= 0 and x - ck[i] < T:
                cq.append(x - ck[i])
                lq.append(x - later[i])
        if cq:
            res["clk_to_q_ps_min"] = float(min(cq) * 1e12)
            res["clk_to_q_ps_max"] = float(max(cq) * 1e12)
            if leaves:
                res["leaf_to_q_ps_min"] = float(min(lq) * 1e12)
    else:
        bad.append("clock leaves did not switch with every CLK edge (%d CLK, %d / %d leaf)"
                   % (len(ck), len(l0), len(l1)))
    for b in bad[:8]:
        print("  " + b)
    if bad:
        print("shiftreg: FAIL (%d of %d checks)" % (len(bad), len(s["expect"]) + 2))
        return 1, res
    msg = ("shiftreg %s %g C, T = %g ns: %d-bit pattern %s out after %d clocks, reset clears "
           "all %d stages; CLK->Q %.0f..%.0f ps" % (
               args.corner, args.temp, args.period, N_PRBS, res["pattern"], n_stages, n_stages,
               res.get("clk_to_q_ps_min", float("nan")), res.get("clk_to_q_ps_max", float("nan"))))
    if leaves:
        msg += ", leaf skew %.1f ps, later leaf->Q %.0f ps" % (
            res.get("leaf_skew_ps_max", float("nan")), res.get("leaf_to_q_ps_min", float("nan")))
    print(msg)
    return 0, res
