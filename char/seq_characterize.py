#!/usr/bin/env python3
"""Characterisation of a positive-edge D flip-flop (optionally with an active-low clear).

  seq_characterize.py --spec char/cells/yb_dfrrq_1.json --netlist X.spice [--subckt S]
                      --corner tt,ss,ff --out 'build/char/{corner}/yb_dfrrq_1.json'
                      [--lef lib/yabis.lef] [--jobs N] [--work DIR] [--constraint-index LIST]

Writes the same per-corner JSON as characterize.py (cell, corner, index_1/2, arcs with
tables, pins, leakage, thresholds, templates, area) plus sequential keys: "sequential" (the
Liberty ff group), arcs typed rising_edge (CLK->Q) and clear (RESET_B->Q), "constraints"
(setup/hold of D, recovery/removal of the clear pin, 2x2 tables on entries 1 and 3 of the
kit's CONSTRAINT_4x4 indices: index_1 = constrained pin transition, index_2 = CLK transition) and
"constraint_template".

Method (thresholds, ramps and table indices as in characterize.py and the kit's Liberty):
- CLK->Q: per CLK transition one deck, one copy per load; D toggles in the low phase, three
  rising edges (init, Q rise, Q fall). Energy per edge = VDD * (charge from VDD between
  the CLK rise and fall ramps - static charge) - load charge, static current taken from the
  settled ends of the window.
- clear: Q = 1, then RESET_B falls (CLK low); delay RESET_B 50 % -> Q 50 %.
- Constraints: bisection over the data-to-clock offset: a first deck with both ends of the
  bracket and a reference copy with a wide margin, then one offset per deck; one job per
  table walks its points in order, each search starting
  around the previous point's result. A point passes when Q makes the expected transition, ends within
  10 % of its rail, never recrosses 50 %, and clk->Q stays within 10 % of the reference
  (removal: Q stays below 10 % VDD). The result is the smallest passing offset (2 ps).
- Pin capacitance: charge from the pin's source over its ramps / VDD (D with CLK low and
  high, CLK over the clk->Q decks, RESET_B over the clear decks).
- Leakage: every (CLK, D, RESET_B, stored Q) state reached by a transient, then 5 us of
  relaxation (gear): mean I(VDD) over its last 10 %.
"""
import argparse
import itertools
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common as C  # noqa: E402
import entry  # noqa: E402  (flow/, on the path through common)
import characterize as CH  # noqa: E402  (ramp_time, crossing, integrate)

SETTLE_NS = {'tt': 3.0, 'ss': 6.0, 'ff': 2.5}
SETTLE_NS_PER_PF = 12.0  # extra settle per pF of the largest load (Q's RC tail to 2 %)
CONSTRAINT_SETTLE_NS = {'tt': 1.0, 'ss': 2.0, 'ff': 0.8}  # Q carries 1 fF in those decks
# Constraint tables: 2x2 on entries 1 and 3 of the kit's CONSTRAINT_4x4 (0.0186 .. 2.5074 ns)
# keep sequential characterisation cheap enough for CI; the 7x7 clk->Q tables stay full.
CONSTRAINT_INDEX = [0.0186, 1.263]
PUSHOUT = 1.10       # clk->Q may grow by 10 % at a passing constraint point
GLITCH = 0.10        # fraction of VDD
RESOLUTION = 0.002   # ns
N_OFFSETS = 1        # offsets per deck after the bracket: plain bisection costs least CPU
LEAK_RELAX_NS = 5000.0
CONSTRAINT_LOAD = 0.001  # pF on Q in constraint decks (the kit's smallest index_2)


# ---------------------------------------------------------------- one deck, many copies
class Deck:
    """ngspice deck holding copies of the cell, each with its own supplies and sources."""

    def __init__(self, ctx, name):
        self.ctx, self.name, self.k = ctx, name, 0
        self.lines = ['* %s %s' % (ctx['cell'], name)] + C.model_lines(ctx['corner'])
        self.lines.append('.include %s' % ctx['netlist'])
        self.saves = []

    def add(self, waves, load_pf):
        """waves: {input pin: (initial 0/1, [(t50 ns, rising, slew ns), ...])} -> copy index."""
        k, vdd, spec = self.k, self.ctx['vdd'], self.ctx['spec']
        self.k += 1
        self.lines += ['VDD%d vdd%d 0 %.6g' % (k, k, vdd), 'VSS%d vss%d 0 0' % (k, k)]
        conn = CH.connections(spec, k, {}, {})
        for pin in spec['inputs']:
            v0, events = waves[pin]
            src = pwl(v0, events, vdd, self.ctx['hdr']) if events else 'dc %.6g' % (v0 * vdd)
            self.lines.append('V%s%d %s%d 0 %s' % (pin, k, pin.lower(), k, src))
            conn[pin] = '%s%d' % (pin.lower(), k)
            self.saves += ['v(%s%d)' % (pin.lower(), k), 'i(v%s%d)' % (pin.lower(), k)]
        conn['Q'] = 'q%d' % k
        self.lines.append(C.instance_line('XC%d' % k, self.ctx['subckt'], self.ctx['ports'], conn))
        self.lines.append('CL%d q%d 0 %.6gp' % (k, k, load_pf))
        self.saves += ['v(q%d)' % k, 'i(vdd%d)' % k]
        return k

    def run(self, tstop, tmax_ns=0.02, gear=False, accurate=False):
        """accurate: C.TRANSIENT_ACCURACY, for output edges (delay, transition, energy) and
        constraint boundaries (with the default, yb_dffq_1's hold at tt (1.263, 0.0186) sat
        13 ps early, issue 42); the data-charge and leakage decks keep the default."""
        lines = self.lines + ([C.TRANSIENT_ACCURACY] if accurate else []) + (
            ['.options method=gear'] if gear else [])
        if accurate:
            tmax_ns = C.STEP_BOUND_NS
        lines += ['.control', 'set filetype=binary', 'save ' + ' '.join(self.saves),
                  'tran 10p %.6gn 0 %.6gn' % (tstop, tmax_ns), 'write %s.raw' % self.name,
                  '.endc', '.end']
        C.run_ngspice('\n'.join(lines) + '\n', self.ctx['work'], self.name)
        raw = C.read_raw(os.path.join(self.ctx['work'], self.name + '.raw'))
        raw['t_ns'] = raw['time'] * 1e9
        return raw


def ramp(slew, hdr, rising=True):
    return CH.ramp_time(slew, hdr, rising)


def pwl(v0, events, vdd, hdr):
    """Linear ramps centred on each event's 50 % time."""
    pts, level = [(0.0, v0 * vdd)], v0
    for t50, rising, slew in sorted(events):
        half = ramp(slew, hdr, rising) / 2.0
        pts += [(t50 - half, level * vdd), (t50 + half, (1 if rising else 0) * vdd)]
        level = 1 if rising else 0
    return 'pwl(%s)' % ' '.join('%.6gn %.6g' % p for p in pts)


def edge(raw, k, node, level_frac, direction, start, vdd):
    return CH.crossing(raw['t_ns'], raw['v(%s%d)' % (node, k)], vdd * level_frac, direction, start)


def static_current(raw, k, t_end, span=0.2):
    """Mean VDD current (A) over [t_end - span, t_end]: the settled state before t_end."""
    t = raw['t_ns']
    m = (t >= t_end - span) & (t <= t_end)
    return float(np.mean(-raw['i(vdd%d)' % k][m]))


def pin_charge(raw, k, pin, ta, tb):
    return abs(CH.integrate(raw['t_ns'], -raw['i(v%s%d)' % (pin.lower(), k)], ta, tb)) * 1e-9


# ---------------------------------------------------------------- CLK -> Q and clear arcs
def clk_q_job(ctx, i, slew):
    """One CLK transition, all loads: rows of (rise, fall) delay/transition/energy + CLK cap."""
    hdr, vdd, spec = ctx['hdr'], ctx['vdd'], ctx['spec']
    tc = ramp(slew, hdr)
    tfast = CONSTRAINT_INDEX[0]
    base = SETTLE_NS[ctx['corner']] + SETTLE_NS_PER_PF * max(ctx['idx2'])
    for settle in (base, 2 * base, 4 * base):
        half = tc + settle
        r1 = tc / 2 + 0.1
        f1, r2 = r1 + half, r1 + 2 * half
        f2, r3 = r1 + 3 * half, r1 + 4 * half
        clk = (0, [(r1, True, slew), (f1, False, slew), (r2, True, slew), (f2, False, slew),
                   (r3, True, slew)])
        d = (0, [((f1 + r2) / 2, True, tfast), ((f2 + r3) / 2, False, tfast)])
        deck = Deck(ctx, 'clkq_%d' % i)
        for cl in ctx['idx2']:
            deck.add(dict(CLK=clk, D=d, **extra_static(spec, 1)), cl)
        raw = deck.run(r3 + half, accurate=True)
        rows, ok, cin = [], True, []
        for k, cl in enumerate(ctx['idx2']):
            row = {}
            for name, t50, te, rising in (('rise', r2, f2, True), ('fall', r3, r3 + half, False)):
                r = measure_output(ctx, raw, k, t50, t50 - tc / 2, te - tc / 2, rising, cl, 'clk')
                if r is None:
                    ok = False
                    break
                row[name] = r
            if not ok:
                break
            rows.append(row)
            cin += [pin_charge(raw, k, 'CLK', r2 - tc / 2, r2 + tc / 2) / vdd * 1e12,
                    pin_charge(raw, k, 'CLK', f1 - tc / 2, f1 + tc / 2) / vdd * 1e12]
        if ok:
            return i, rows, cin
        sys.stderr.write('clkq_%d: not settled, longer settle\n' % i)
    raise RuntimeError('clk->Q deck %d never settled' % i)


def clear_job(ctx, i, slew):
    """RESET_B falling -> Q falling at one RESET_B transition, all loads; RESET_B cap."""
    hdr, vdd, spec = ctx['hdr'], ctx['vdd'], ctx['spec']
    rst = spec['sequential']['reset']
    tfast = CONSTRAINT_INDEX[0]
    tr = ramp(slew, hdr)
    base = SETTLE_NS[ctx['corner']] + SETTLE_NS_PER_PF * max(ctx['idx2'])
    for settle in (base, 2 * base, 4 * base):
        half = max(tr, ramp(tfast, hdr)) + settle
        r1 = 0.2
        f1, tf = r1 + half, r1 + 2 * half
        trr = tf + half
        deck = Deck(ctx, 'clear_%d' % i)
        for cl in ctx['idx2']:
            deck.add({'CLK': (0, [(r1, True, tfast), (f1, False, tfast)]), 'D': (1, []),
                      rst: (1, [(tf, False, slew), (trr, True, slew)])}, cl)
        raw = deck.run(trr + half, accurate=True)
        rows, ok, cin = [], True, []
        for k, cl in enumerate(ctx['idx2']):
            r = measure_output(ctx, raw, k, tf, tf - tr / 2, trr - tr / 2, False, cl, rst.lower())
            if r is None:
                ok = False
                break
            rows.append(r)
            cin += [pin_charge(raw, k, rst, tf - tr / 2, tf + tr / 2) / vdd * 1e12,
                    pin_charge(raw, k, rst, trr - tr / 2, trr + tr / 2) / vdd * 1e12]
        if ok:
            return i, rows, cin
    raise RuntimeError('clear deck %d never settled' % i)


def measure_output(ctx, raw, k, t_in50, ts, te, rising, cl, in_node):
    """Delay, transition and internal energy of Q's edge in window [ts, te]; None if unsettled."""
    hdr, vdd = ctx['hdr'], ctx['vdd']
    sfx = 'rise' if rising else 'fall'
    d = 1 if rising else -1
    t_in = edge(raw, k, in_node, 0.5, 1 if in_node == 'clk' else -1, ts, vdd)
    t_out = edge(raw, k, 'q', hdr['output_threshold_pct_' + sfx] / 100.0, d, ts, vdd)
    lo, hi = (hdr['slew_lower_threshold_pct_' + sfx] / 100.0, hdr['slew_upper_threshold_pct_' + sfx] / 100.0)
    ta = edge(raw, k, 'q', lo if rising else hi, d, ts, vdd)
    tb = edge(raw, k, 'q', hi if rising else lo, d, ts, vdd)
    if None in (t_in, t_out, ta, tb) or tb > te:
        return None
    t = raw['t_ns']
    q = raw['v(q%d)' % k]
    v_end, v_start = float(np.interp(te, t, q)), float(np.interp(ts, t, q))
    if abs(v_end - (vdd if rising else 0.0)) > C.SETTLED_FRACTION * vdd:
        return None
    q_vdd = CH.integrate(t, -raw['i(vdd%d)' % k], ts, te) * 1e-9
    q_static = (static_current(raw, k, ts) * (t_in - ts) + static_current(raw, k, te) * (te - t_in)) * 1e-9
    q_load = cl * 1e-12 * (v_end - v_start) if rising else 0.0
    return {'delay': t_out - t_in, 'transition': (tb - ta) / hdr['slew_derate_from_library'],
            'energy': vdd * (q_vdd - q_static - q_load) * 1e12}


def extra_static(spec, level):
    """The clear pin, if any, held at `level`."""
    rst = spec['sequential'].get('reset')
    return {rst: (level, [])} if rst else {}


# ---------------------------------------------------------------- constraints
def constraint_waves(spec, kind, sense, tau, sd, sc, hdr, s):
    """Waves for one copy and its reference times: (waves, r2, f2, expected Q after r2)."""
    tc, td = ramp(sc, hdr), ramp(sd, hdr)
    rng = s['range']
    # Offsets up to 2*range either way stay inside the low / high phase around edge r2.
    half = tc + 2 * td + s['settle'] + 2 * rng
    r1 = tc / 2 + 0.1
    f1, r2, f2 = r1 + half, r1 + 2 * half, r1 + 3 * half
    early = f1 + tc / 2 + td / 2 + 0.05       # first moment the pin may move in the low phase
    clk = (0, [(r1, True, sc), (f1, False, sc), (r2, True, sc), (f2, False, sc)])
    rst = spec['sequential'].get('reset')
    if kind in ('setup_rising', 'hold_rising'):
        new = 1 if sense == 'rise' else 0
        if kind == 'setup_rising':   # Q holds !new, D moves to `new` tau before the edge
            d = (1 - new, [(r2 - tau, bool(new), sd)])
            expect = new
        else:                        # D settles at !new early, moves to `new` tau after the edge
            d = (new, [(early, not new, sd), (r2 + tau, bool(new), sd)])
            expect = 1 - new
        waves = dict(CLK=clk, D=d, **extra_static(spec, 1))
    else:                            # recovery / removal: reset released around the edge
        t_rel = r2 - tau if kind == 'recovery_rising' else r2 + tau
        waves = {'CLK': clk, 'D': (1, []), rst: (0, [(t_rel, True, sd)])}
        expect = 1 if kind == 'recovery_rising' else 0
    return waves, r2, f2, expect, tc


def reference_tau(s):
    """An offset far on the passing side, still inside the deck's phase."""
    return 1.999 * s['range']


def judge(ctx, raw, k, r2, f2, expect, tc, nominal):
    vdd = ctx['vdd']
    t, q = raw['t_ns'], raw['v(q%d)' % k]
    ts, te = r2 - tc / 2, f2 - tc / 2
    m = (t >= ts) & (t <= te)
    if expect == 0 and np.all(q[m] < GLITCH * vdd):
        return True, None          # removal: Q never left 0
    t50 = CH.crossing(t, q, vdd / 2, 1 if expect else -1, ts)
    v_end = float(np.interp(te, t, q))
    if t50 is None or abs(v_end - expect * vdd) > GLITCH * vdd:
        return False, None
    if CH.crossing(t, q, vdd / 2, -1 if expect else 1, t50 + 1e-4) is not None:
        return False, None         # recrossed 50 %
    delay = t50 - r2
    ok = nominal is None or delay <= PUSHOUT * nominal
    return ok, delay


def search_table_job(ctx, kind, sense):
    """The whole table of one constraint, point after point: each search's first bracket is
    centred on the previous point's result (the row's first point: the previous row's
    first), widened with the change of the ramps. One job per table keeps the CPU low."""
    n, hdr = len(ctx['cidx']), ctx['hdr']
    ramp_of = lambda k: ramp(ctx['cidx'][k], hdr)  # noqa: E731
    table = [[None] * n for _ in range(n)]
    for i in range(n):
        for j in range(n):
            if j:
                prev, d = table[i][j - 1], abs(ramp_of(j) - ramp_of(j - 1))
            elif i:
                prev, d = table[i - 1][0], abs(ramp_of(i) - ramp_of(i - 1))
            else:
                prev = None
            seed = None if prev is None else (prev - 0.05 - 0.2 * d, prev + 0.05 + 0.2 * d)
            table[i][j] = search_job(ctx, kind, sense, i, j, seed)[-1]
    return kind, sense, table


def search_job(ctx, kind, sense, i, j, seed=None):
    """Smallest passing offset for constraint `kind` at pin slew index i, CLK slew index j."""
    spec, hdr = ctx['spec'], ctx['hdr']
    sd, sc = ctx['cidx'][i], ctx['cidx'][j]
    # First bracket +-range (or the seed); a boundary outside it is searched out to +-2 range.
    s = {'settle': CONSTRAINT_SETTLE_NS[ctx['corner']],
         'range': 0.3 + (ramp(sd, hdr) + ramp(sc, hdr)) / 4.0}
    lo, hi = seed if seed else (-s['range'], s['range'])
    lo, hi = max(lo, -2 * s['range']), min(hi, 2 * s['range'])
    nominal = None  # clk->Q of the first reference copy: decks differ by a ps in time steps
    fail_max, pass_min = -np.inf, np.inf
    bracketed = False
    for it in range(40):
        # The first deck brackets (both ends included); later ones split the open bracket.
        taus = list(np.linspace(lo, hi, max(2, N_OFFSETS)) if not bracketed
                    else np.linspace(lo, hi, N_OFFSETS + 2)[1:-1])
        # The reference copy (wide margin) rides in the first deck only.
        with_ref = it == 0
        deck = Deck(ctx, 'c_%s_%s_%d_%d_%d' % (kind, sense, i, j, it))
        refs = []
        for tau in ([reference_tau(s)] if with_ref else []) + taus:
            w = constraint_waves(spec, kind, sense, tau, sd, sc, hdr, s)
            deck.add(w[0], CONSTRAINT_LOAD)
            refs.append(w[1:])
        raw = deck.run(refs[0][1] + 0.5, accurate=True)
        if with_ref:
            ok0, ref_delay = judge(ctx, raw, 0, *refs.pop(0), None)
            if not ok0:
                raise RuntimeError('%s %s (%d,%d): reference copy fails' % (kind, sense, i, j))
            if kind != 'removal_rising':
                nominal = ref_delay
        first = 1 if with_ref else 0
        passes = [judge(ctx, raw, k + first, *refs[k], nominal)[0] for k in range(len(taus))]
        if os.environ.get('SEQ_DEBUG'):
            sys.stderr.write('%s %s %d %d it%d nominal %s: %s\n' % (
                kind, sense, i, j, it, nominal, ' '.join('%.4f%s' % (t, '+' if p else '-')
                                                          for t, p in zip(taus, passes))))
        for t, p in zip(taus, passes):
            if p:
                pass_min = min(pass_min, t)
            else:
                fail_max = max(fail_max, t)
        if fail_max >= pass_min:
            # A ps of time-step noise between decks blurs the boundary: keep the failing side.
            return kind, sense, i, j, float(fail_max + RESOLUTION)
        if pass_min == np.inf or fail_max == -np.inf:
            if it > 0:
                raise RuntimeError('%s %s (%d,%d): no pass/fail boundary within +-%.3g ns' % (
                    kind, sense, i, j, 2 * s['range']))
            lo, hi = (hi, 2 * s['range']) if pass_min == np.inf else (-2 * s['range'], lo)
            if hi - lo <= 0:
                raise RuntimeError('%s %s (%d,%d): no pass/fail boundary within +-%.3g ns' % (
                    kind, sense, i, j, 2 * s['range']))
            continue
        lo, hi = fail_max, pass_min
        bracketed = True
        if hi - lo <= RESOLUTION:
            return kind, sense, i, j, float(hi)
    raise RuntimeError('%s %s (%d,%d): search did not converge' % (kind, sense, i, j))


# ---------------------------------------------------------------- D capacitance, leakage
def d_cap_job(ctx):
    """D's charge over its ramps with CLK low (transmission gate on) and high."""
    hdr, vdd, spec = ctx['hdr'], ctx['vdd'], ctx['spec']
    deck = Deck(ctx, 'dcap')
    plan = []
    for clk in (0, 1):
        for slew in ctx['idx1']:
            tr = ramp(slew, hdr)
            t1, t2 = tr / 2 + 0.1, tr * 1.5 + 0.2 + SETTLE_NS[ctx['corner']]
            k = deck.add(dict(CLK=(clk, []), D=(0, [(t1, True, slew), (t2, False, slew)]),
                              **extra_static(spec, 1)), ctx['idx2'][0])
            plan.append((k, t1, t2, tr))
    raw = deck.run(max(p[2] + p[3] for p in plan) + 0.5)
    rise = [pin_charge(raw, k, 'D', t1 - tr / 2, t1 + tr / 2) / vdd * 1e12 for k, t1, t2, tr in plan]
    fall = [pin_charge(raw, k, 'D', t2 - tr / 2, t2 + tr / 2) / vdd * 1e12 for k, t1, t2, tr in plan]
    return rise, fall


def leakage_states(spec):
    rst = spec['sequential'].get('reset')
    pins = ['CLK', 'D'] + ([rst] if rst else [])
    states = []
    for vals in itertools.product((0, 1), repeat=len(pins) + 1):
        st = dict(zip(pins + ['Q'], vals))
        if rst and st[rst] == 0 and st['Q'] == 1:
            continue  # a cleared flop holds 0
        states.append(st)
    return states


def leakage_job(ctx):
    hdr, vdd, spec = ctx['hdr'], ctx['vdd'], ctx['spec']
    rst = spec['sequential'].get('reset')
    fast = CONSTRAINT_INDEX[0]
    settle = SETTLE_NS[ctx['corner']] + 1.0
    r1, f1, tm, tend = 0.2, 0.2 + settle, 0.2 + 2 * settle, 0.2 + 4 * settle
    deck = Deck(ctx, 'leak')
    states = leakage_states(spec)
    for st in states:
        clk = (0, [(r1, True, fast)] + ([] if st['CLK'] else [(f1, False, fast)]))
        d = (st['Q'], [] if st['D'] == st['Q'] else [(tm, bool(st['D']), fast)])
        waves = {'CLK': clk, 'D': d}
        if rst:
            waves[rst] = (1, [] if st[rst] else [(tm, False, fast)])
        deck.add(waves, ctx['idx2'][0])
    # Internal stack nodes left floating by the clock edges (pumped past VDD) relax over
    # microseconds: run on to LEAK_RELAX_NS with gear steps (trap rings on such nodes).
    raw = deck.run(LEAK_RELAX_NS, tmax_ns=2.0, gear=True)
    return states, [static_current(raw, k, LEAK_RELAX_NS, 0.1 * LEAK_RELAX_NS) * vdd * 1e12
                    for k in range(len(states))]


# ---------------------------------------------------------------- driver
def plan_corner(spec, netlist, subckt, corner, work, hdr, cidx):
    name, ports = C.read_subckt_ports(netlist, subckt)
    need = set(spec['inputs']) | set(spec['outputs']) | set(spec['supplies'])
    if {p.lower() for p in ports} != {p.lower() for p in need}:
        raise ValueError('subckt %s ports %s != spec pins %s' % (name, ports, sorted(need)))
    ctx = dict(spec=spec, cell=spec['cell'], netlist=os.path.abspath(netlist), subckt=name,
               ports=ports, corner=corner, vdd=C.CORNERS[corner]['vdd'], hdr=hdr, work=work,
               idx1=hdr['index_1'], idx2=hdr['index_2'], cidx=cidx)
    rst = spec['sequential'].get('reset')
    jobs = [('clkq', lambda i=i, s=s: clk_q_job(ctx, i, s)) for i, s in enumerate(ctx['idx1'])]
    if rst:
        jobs += [('clear', lambda i=i, s=s: clear_job(ctx, i, s)) for i, s in enumerate(ctx['idx1'])]
    jobs += [('dcap', lambda: d_cap_job(ctx)), ('leak', lambda: leakage_job(ctx))]
    for con in spec.get('constraints', []):
        for kind in con['types']:
            senses = ('rise', 'fall') if kind in ('setup_rising', 'hold_rising') else ('rise',)
            for sense in senses:
                jobs.append(('con', lambda k=kind, se=sense: search_table_job(ctx, k, se)))
    return ctx, jobs


def assemble(ctx, results, area):
    spec, hdr, corner = ctx['spec'], ctx['hdr'], ctx['corner']
    idx1, idx2, n1, n2 = ctx['idx1'], ctx['idx2'], len(ctx['idx1']), len(ctx['idx2'])
    rst = spec['sequential'].get('reset')
    grid = lambda a, b: [[None] * b for _ in range(a)]  # noqa: E731
    clkq = {k: grid(n1, n2) for k in ('cell_rise', 'cell_fall', 'rise_transition',
                                        'fall_transition', 'rise_power', 'fall_power')}
    clear = {k: grid(n1, n2) for k in ('cell_fall', 'fall_transition')}
    cap_rf = {p: {'rise': [], 'fall': []} for p in spec['inputs']}
    cons = {}
    for kind, r in results:
        if kind == 'clkq':
            i, rows, cin = r
            for j, row in enumerate(rows):
                for o in ('rise', 'fall'):
                    clkq['cell_' + o][i][j] = row[o]['delay']
                    clkq[o + '_transition'][i][j] = row[o]['transition']
                    clkq[o + '_power'][i][j] = row[o]['energy']
            cap_rf['CLK']['rise'] += cin[0::2]
            cap_rf['CLK']['fall'] += cin[1::2]
        elif kind == 'clear':
            i, rows, cin = r
            for j, row in enumerate(rows):
                clear['cell_fall'][i][j] = row['delay']
                clear['fall_transition'][i][j] = row['transition']
            cap_rf[rst]['fall'] += cin[0::2]
            cap_rf[rst]['rise'] += cin[1::2]
        elif kind == 'dcap':
            cap_rf['D']['rise'] += r[0]
            cap_rf['D']['fall'] += r[1]
        elif kind == 'leak':
            states, leak = r
        elif kind == 'con':
            k, sense, table = r
            cons.setdefault(k, {})[sense + '_constraint'] = table
    out = {'cell': spec['cell'], 'corner': corner, 'library': C.CORNERS[corner]['lib'],
           'vdd': ctx['vdd'], 'temperature': C.CORNERS[corner]['temp'],
           'footprint': spec.get('footprint', ''), 'inputs': spec['inputs'],
           'outputs': spec['outputs'], 'supplies': spec['supplies'],
           'sequential': spec['sequential'], 'index_1': idx1, 'index_2': idx2, 'pins': {},
           'arcs': [{'from': spec['sequential']['clock'], 'to': 'Q', 'type': 'rising_edge',
                     'sense': 'non_unate', 'tables': clkq}]}
    if rst:
        out['arcs'].append({'from': rst, 'to': 'Q', 'type': 'clear', 'sense': 'positive_unate',
                            'tables': clear})
    out['constraints'] = []
    for con in spec.get('constraints', []):
        for kind in con['types']:
            e = {'pin': con['pin'], 'related': con['related'], 'type': kind}
            e.update(cons[kind])
            out['constraints'].append(e)
    out['constraint_template'] = {
        'name': 'CONSTRAINT_%dx%d' % (len(ctx['cidx']), len(ctx['cidx'])),
        'variable_1': 'constrained_pin_transition', 'variable_2': 'related_pin_transition',
        'index_1': ctx['cidx'], 'index_2': ctx['cidx']}
    for p in spec['inputs']:
        r, f = cap_rf[p]['rise'], cap_rf[p]['fall']
        out['pins'][p] = {'rise_capacitance': float(np.mean(r)), 'fall_capacitance': float(np.mean(f)),
                          'rise_capacitance_range': [float(min(r)), float(max(r))],
                          'fall_capacitance_range': [float(min(f)), float(max(f))]}
    out['leakage'] = [{'when': C.when_string(st), 'value': v} for st, v in zip(states, leak)]
    out['cell_leakage_power'] = float(np.mean(leak))
    out['thresholds'] = {k: hdr[k] for k in hdr if 'pct' in k or k == 'slew_derate_from_library'}
    out['templates'] = hdr['templates']
    out['delay_template'] = hdr['delay_template']
    out['power_template'] = hdr['power_template']
    out['area'] = area
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument('--spec', required=True)
    ap.add_argument('--netlist', required=True)
    ap.add_argument('--subckt')
    ap.add_argument('--corner', required=True, help='tt, ss, ff or a comma list')
    ap.add_argument('--out', required=True, help="output JSON ('{corner}' is substituted)")
    ap.add_argument('--lef', default=None)
    ap.add_argument('--jobs', type=int, default=os.cpu_count())
    ap.add_argument('--work', default=None)
    ap.add_argument('--constraint-index', default=None,
                    help='comma list of transitions (ns) for the constraint tables (default: 0.0186,1.263, entries 1 and 3 of the kit 4x4)')
    args = ap.parse_args(argv)
    corners = args.corner.split(',')
    for c in corners:
        if c not in C.CORNERS:
            ap.error('unknown corner %s' % c)
    entry.check(kit=True, files=[('spec', args.spec), ('netlist', args.netlist), ('LEF', args.lef)],
                outputs=[args.out.replace('{corner}', c) for c in corners],
                scratch=[args.work or 'build/char/work'])
    C.read_subckt_ports(args.netlist, args.subckt)  # an unknown --subckt stops here
    spec = C.load_json(args.spec)
    if 'sequential' not in spec:
        ap.error('%s is not a sequential cell spec' % args.spec)
    if len(corners) > 1 and '{corner}' not in args.out:
        ap.error("--out must contain '{corner}' with several corners")
    cidx = [float(x) for x in args.constraint_index.split(',')] if args.constraint_index else CONSTRAINT_INDEX
    area = (C.lef_area(args.lef, spec['cell']) if args.lef else None) or spec.get('area')
    t0 = time.time()
    plans = {}
    for c in corners:
        work = os.path.abspath(os.path.join(args.work or 'build/char/work', c, spec['cell']))
        os.makedirs(work, exist_ok=True)
        plans[c] = plan_corner(spec, args.netlist, args.subckt, c, work, C.kit_header(c), cidx)
    order = {'ss': 0, 'tt': 1, 'ff': 2}
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futs = [(c, kind, pool.submit(fn)) for c in sorted(corners, key=order.get)
                for kind, fn in plans[c][1]]
        results = {c: [] for c in corners}
        for c, kind, f in futs:
            results[c].append((kind, f.result()))
    for c in corners:
        out = assemble(plans[c][0], results[c], area)
        path = args.out.replace('{corner}', c)
        C.write_json(path, out)
        print('wrote %s' % path)
    ru = [resource.getrusage(w) for w in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print('characterised %s at %s in %.1f s wall, %.1f s CPU (%d jobs)' % (
        spec['cell'], ','.join(corners), time.time() - t0,
        sum(r.ru_utime + r.ru_stime for r in ru), sum(len(p[1]) for p in plans.values())))
    return 0


if __name__ == '__main__':
    entry.run(main)
