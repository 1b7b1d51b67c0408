"""Flip-flop benches of the independent check (a cell whose Liberty has an ff group).

The pins' roles come from the ff group: clocked_on names the clock, next_state the data pin,
clear the clear pin and its active level. Jobs (each one ngspice deck):
- sequence: clear, captures of 1 and 0, data moved while the clock is high, a falling clock
  edge, a clear with the clock low and one held through a clock edge; the stimulus and Q's
  level before every event are stored, for judge.py to replay the Liberty's ff group on them;
- clk->Q at every point of its table and max_capacitance (delay,
  transition, energy from the clock ramp's start to the next falling ramp's start; the
  clock's charge over its rising and falling ramps);
- clear: Q = 1, the clear pin asserted with the clock low (every point of its table);
- the data pin's charge over its ramps with the clock low and high;
- each constraint at every point of its table: copies with the data (or clear) pin
  moving BRACKET_NS later and earlier than the committed value, and a reference far on the
  passing side. A copy passes when Q makes the expected transition, ends within GLITCH of
  its rail, crosses the output threshold once, and its clk->Q stays within PUSHOUT of the
  reference's (removal: Q stays below GLITCH);
- every (clock, data, clear, Q) state reached by a transient and left to relax for
  LEAK_RELAX_NS, the VDD power averaged over the last tenth.
"""
import os

import arc_bench
import boolexpr
import ngspice_deck as nd
import plan
import waves

PUSHOUT = 1.10
GLITCH = 0.10
BRACKET_NS = 0.010
LEAK_RELAX_NS = 5000.0
LEAK_STEP_NS = 10.0
SEQUENCE_PERIOD_NS = 3.0
LONGER_TRIES = 3


def roles(cell):
    ff = cell['ff']
    clock, = boolexpr.names(ff['clocked_on'])
    data, = boolexpr.names(ff['next_state'])
    clear = None
    if ff.get('clear'):
        clear, = boolexpr.names(ff['clear'])
        active = 0 if boolexpr.evaluate(ff['clear'], {clear: 0}) else 1
        clear = (clear, active)
    return clock, data, clear, next(iter(cell['outputs']))


def deck(cell, copies, corner, thr, t_end, measures, step_ns=nd.STEP_BOUND_NS):
    """copies: [({pin: (initial, events)}, load pF)]; pin p of copy k is node p<k>_<p>,
    driven by source v<k>_<p>; output pin o of copy k is node o<k>_<o>."""
    _, vdd, _ = nd.CORNERS[corner]
    lines = nd.model_lines(corner) + ['.include %s' % cell['netlist']]
    for k, (pins, load) in enumerate(copies):
        nodes = nd.supply_nodes(cell['supplies'], k)
        for pin, (initial, events) in pins.items():
            nodes[pin] = 'p%d_%s' % (k, pin.lower())
            source = waves.pwl(initial, events, vdd, thr) if events else 'dc %g' % (initial * vdd)
            lines.append('V%d_%s %s 0 %s' % (k, pin.lower(), nodes[pin], source))
        for pin in cell['outputs']:
            nodes[pin] = 'o%d_%s' % (k, pin)
        lines += ['VDD%d vdd%d 0 %g' % (k, k, vdd),
                  nd.instance('C%d' % k, cell['subckt'], cell['ports'], nodes),
                  'CL%d o%d_%s 0 %gp' % (k, k, roles(cell)[3], load)]
    return lines + measures + ['.tran 1p %gn 0 %gn' % (t_end + nd.TAIL_NS, step_ns)]


def fast_slew(cell):
    return cell['arcs'][0]['tables']['cell_fall'][0][0]


def inactive(clear):
    return {} if clear is None else {clear[0]: (1 - clear[1], [])}


# ---------------------------------------------------------------- the function sequence
def sequence_waves(cell):
    """{pin: (initial, events)} and the sample times (ns): one before each event, one at the end."""
    clock, data, clear, _ = roles(cell)
    fast, p = fast_slew(cell), SEQUENCE_PERIOD_NS
    clk, d, rst = [], [], []

    def pulse(t):
        clk.extend([(t, True, fast), (t + p / 2, False, fast)])
    if clear is None:
        t = 1.0
        pulse(t)                           # D = 0 captured: a known start
    else:
        rst.append((1.0, clear[1] == 0, fast))   # released
        t = 1.0
    d.append((t + p, True, fast))
    pulse(t + 1.5 * p)                     # capture 1
    d.append((t + 2.5 * p, False, fast))
    pulse(t + 3 * p)                       # capture 0
    d.append((t + 4 * p, True, fast))
    pulse(t + 4.5 * p)                     # capture 1 ...
    d.append((t + 4.5 * p + p / 3, False, fast))   # ... data falls while the clock is high
    end = t + 6 * p
    if clear is not None:
        rst.append((t + 5.5 * p, clear[1] == 1, fast))   # asserted, clock low
        d.append((t + 5.75 * p, True, fast))
        pulse(t + 6 * p)                   # a clock edge held off by the clear
        rst.append((t + 7 * p, clear[1] == 0, fast))     # released
        pulse(t + 7.5 * p)                 # capture 1
        end = t + 9 * p
    pins = {clock: (0, clk), data: (0, d)}
    if clear is not None:
        pins[clear[0]] = (clear[1], rst)
    times = sorted({e[0] for evs in (clk, d, rst) for e in evs})
    samples = [tm - 0.2 for tm in times[1:]] + [end - 0.1]
    return pins, samples, end


def sequence_job(cell, corner, thr, run_dir):
    _, vdd, _ = nd.CORNERS[corner]
    pins, samples, end = sequence_waves(cell)
    out = 'o0_%s' % roles(cell)[3]
    measures = ['.meas tran m_s%d find v(%s) at=%gn' % (n, out, t) for n, t in enumerate(samples)]
    lines = deck(cell, [(pins, cell['arcs'][0]['tables']['cell_fall'][1][0])], corner, thr, end,
                 measures)
    m = nd.run(lines, run_dir, 'sequence')
    rows = []
    for n, t in enumerate(samples):
        q = m['m_s%d' % n]
        if min(abs(q), abs(q - vdd)) > GLITCH * vdd:
            raise RuntimeError('sequence: Q at %g ns is %g V, not a logic level' % (t, q))
        rows.append({'t': t, 'inputs': {p: waves.level_at(w[0], w[1], t) for p, w in pins.items()},
                     'Q': int(q > vdd / 2)})
    return {'pins': {p: [w[0], w[1]] for p, w in pins.items()}, 'samples': rows}


# ---------------------------------------------------------------- clk->Q and clear
def clk_q_job(cell, arc, i, loads, settle, corner, thr, run_dir):
    clock, data, clear, q = roles(cell)
    _, vdd, _ = nd.CORNERS[corner]
    slew = arc['tables']['cell_fall'][0][i]
    tc, fast = arc_bench.ramp_ns(slew, thr), fast_slew(cell)
    src, lead = 'v%d_' + clock.lower(), tc * thr['input']
    for _ in range(LONGER_TRIES):
        half = tc + settle
        r1 = 0.1 + tc
        f1, r2, f2, r3 = r1 + half, r1 + 2 * half, r1 + 3 * half, r1 + 4 * half
        end = r3 + half
        clk = (0, [(r1, True, slew), (f1, False, slew), (r2, True, slew), (f2, False, slew),
                   (r3, True, slew)])
        d = (0, [((f1 + r2) / 2, True, fast), ((f2 + r3) / 2, False, fast)])
        copies, measures = [], []
        for k, (_, load) in enumerate(loads):
            copies.append((dict({clock: clk, data: d}, **inactive(clear)), load))
            out, node = 'o%d_%s' % (k, q), 'p%d_%s' % (k, clock.lower())
            for e, ts, te in (('r', r2 - lead, f2 - lead), ('f', r3 - lead, end - lead)):
                measures += arc_bench.edge_measures(k, e, node, src % k, out, ts, te, tc, vdd, thr)
            measures.append('.meas tran m_qcf_%d integ i(%s) from=%gn to=%gn' % (
                k, src % k, f1 - lead, f1 - lead + tc))
        m = nd.run(deck(cell, copies, corner, thr, end, measures), run_dir, 'clkq_%d' % i)
        rows = []
        rest = {pin: 1 - clear[1] for pin in ([clear[0]] if clear else [])}

        def state(c, dd, qq):
            return dict(rest, **{clock: c, data: dd, q: qq})
        for k, (j, load) in enumerate(loads):
            edges = [arc_bench.edge_figures(m, k, 'r', r2 - lead, f2 - lead, tc, load, vdd, thr,
                                            state(0, 1, 0), state(1, 1, 1)),
                     arc_bench.edge_figures(m, k, 'f', r3 - lead, end - lead, tc, load, vdd, thr,
                                            state(0, 0, 1), state(1, 0, 0))]
            if None in edges:
                break
            for e in edges:
                e['input'] = 'rise'
            rows.append({'i': i, 'j': j, 'slew': slew, 'load': load, 'edges': edges,
                         'clock_fall_cin': abs(m['m_qcf_%d' % k]) / vdd * 1e12})
        if len(rows) == len(loads):
            return rows
        settle *= 2
    raise RuntimeError('clk->Q deck %d never settled' % i)


def clear_job(cell, arc, i, loads, settle, corner, thr, run_dir):
    clock, data, (pin, active), q = roles(cell)
    _, vdd, _ = nd.CORNERS[corner]
    slew = arc['tables']['cell_fall'][0][i]
    tr, fast = arc_bench.ramp_ns(slew, thr), fast_slew(cell)
    src, lead = 'v%d_' + pin.lower(), tr * thr['input']
    for _ in range(LONGER_TRIES):
        r1, f1 = 0.2, 1.2                        # the clock captures D = 1, then rests low
        t_on = f1 + 0.5 + tr
        t_off = t_on + tr + settle
        end = t_off + tr + 0.3
        wave = (1 - active, [(t_on, active == 1, slew), (t_off, active == 0, slew)])
        copies, measures = [], []
        for k, (_, load) in enumerate(loads):
            copies.append(({clock: (0, [(r1, True, fast), (f1, False, fast)]), data: (1, []),
                            pin: wave}, load))
            measures += arc_bench.edge_measures(k, 'f', 'p%d_%s' % (k, pin.lower()), src % k,
                                                'o%d_%s' % (k, q), t_on - lead, t_off - lead,
                                                tr, vdd, thr)
            measures.append('.meas tran m_qoff_%d integ i(%s) from=%gn to=%gn' % (
                k, src % k, t_off - lead, t_off - lead + tr))
        m = nd.run(deck(cell, copies, corner, thr, end, measures), run_dir, 'clear_%d' % i)
        rows = []
        for k, (j, load) in enumerate(loads):
            edge = arc_bench.edge_figures(
                m, k, 'f', t_on - lead, t_off - lead, tr, load, vdd, thr,
                {clock: 0, data: 1, pin: 1 - active, q: 1}, {clock: 0, data: 1, pin: active, q: 0})
            if edge is None:
                break
            edge['input'] = 'fall' if active == 0 else 'rise'
            rows.append({'i': i, 'j': j, 'slew': slew, 'load': load, 'edges': [edge],
                         'release_cin': abs(m['m_qoff_%d' % k]) / vdd * 1e12})
        if len(rows) == len(loads):
            return rows
        settle *= 2
    raise RuntimeError('clear deck %d never settled' % i)


# ---------------------------------------------------------------- data pin charge
def data_cap_job(cell, corner, thr, run_dir):
    clock, data, clear, _ = roles(cell)
    _, vdd, _ = nd.CORNERS[corner]
    idx1 = cell['arcs'][0]['tables']['cell_fall'][0]
    copies, measures, plan_rows = [], [], []
    end = 0.0
    for level in (0, 1):
        for i in plan.GRID:
            slew = idx1[i]
            tr = arc_bench.ramp_ns(slew, thr)
            t1, t2 = 0.2 + tr, 1.5 + 2 * tr
            k = len(copies)
            copies.append((dict({clock: (level, []), data: (0, [(t1, True, slew), (t2, False, slew)])},
                                **inactive(clear)), cell['arcs'][0]['tables']['cell_fall'][1][0]))
            for e, t in (('r', t1), ('f', t2)):
                start = waves.ramp_start(t, slew, thr)
                measures.append('.meas tran m_qd_%d_%s integ i(v%d_%s) from=%gn to=%gn' % (
                    k, e, k, data.lower(), start, start + tr))
            plan_rows.append((k, level, slew))
            end = max(end, t2 + tr + 0.3)
    m = nd.run(deck(cell, copies, corner, thr, end, measures), run_dir, 'data_cap')
    return [{'clock': level, 'slew': slew,
             'rise': abs(m['m_qd_%d_r' % k]) / vdd * 1e12, 'fall': abs(m['m_qd_%d_f' % k]) / vdd * 1e12}
            for k, level, slew in plan_rows]


# ---------------------------------------------------------------- constraints
def constraint_copy(cell, ctype, sense, tau, sd, sc, thr, timing):
    """Waves of one copy and the expected Q after the second clock edge."""
    clock, data, clear, _ = roles(cell)
    r1, f1, r2, f2, early = timing
    clk = (0, [(r1, True, sc), (f1, False, sc), (r2, True, sc), (f2, False, sc)])
    if ctype in ('setup_rising', 'hold_rising'):
        new = 1 if sense == 'rise' else 0
        if ctype == 'setup_rising':
            pins = {clock: clk, data: (1 - new, [(r2 - tau, bool(new), sd)])}
            expect = new
        else:
            pins = {clock: clk, data: (new, [(early, not new, sd), (r2 + tau, bool(new), sd)])}
            expect = 1 - new
        return dict(pins, **inactive(clear)), expect
    pin, active = clear
    release = r2 - tau if ctype == 'recovery_rising' else r2 + tau
    pins = {clock: clk, data: (1, []), pin: (active, [(release, active == 0, sd)])}
    return pins, 1 if ctype == 'recovery_rising' else 0


def constraint_job(cell, con, sense, i, j, corner, thr, run_dir):
    clock, _, _, q = roles(cell)
    _, vdd, _ = nd.CORNERS[corner]
    idx1, idx2, values = con['tables'][sense + '_constraint']
    value, sd, sc = values[i][j], idx1[i], idx2[j]
    tc, td = arc_bench.ramp_ns(sc, thr), arc_bench.ramp_ns(sd, thr)
    # the reference sits far on the passing side; each half period holds the ramps and the
    # offsets up to the reference on either side of the second rising edge
    reference = 0.6 + (tc + td) / 2 + abs(value)
    half = tc + 2 * td + reference + 0.3
    r1 = 0.2 + tc
    f1, r2, f2 = r1 + half, r1 + 2 * half, r1 + 3 * half
    timing = (r1, f1, r2, f2, f1 + tc + td + 0.05)
    offsets = [reference, value - BRACKET_NS, value + BRACKET_NS]
    ts, te = r2 - tc * thr['input'], f2 - tc * thr['input']
    copies, measures, expects = [], [], []
    for k, tau in enumerate(offsets):
        pins, expect = constraint_copy(cell, con['type'], sense, tau, sd, sc, thr, timing)
        copies.append((pins, cell['arcs'][0]['tables']['cell_fall'][1][0]))
        expects.append(expect)
        out, at = 'o%d_%s' % (k, q), 'td=%gn' % ts
        measures += [
            '.meas tran m_cd_%d trig v(p%d_%s) val=%g %s cross=1 targ v(%s) val=%g %s cross=1'
            % (k, k, clock.lower(), vdd * thr['input'], at, out, vdd * thr['output'], at),
            '.meas tran m_c2_%d when v(%s)=%g cross=2 %s' % (k, out, vdd * thr['output'], at),
            '.meas tran m_cmax_%d max v(%s) from=%gn to=%gn' % (k, out, ts, te),
            '.meas tran m_cend_%d find v(%s) at=%gn' % (k, out, te)]
    m = nd.run(deck(cell, copies, corner, thr, f2 + tc + 0.2, measures), run_dir,
               'con_%s_%s_%d_%d' % (con['type'], sense, i, j))

    def verdict(k, nominal):
        if con['type'] == 'removal_rising':
            return m['m_cmax_%d' % k] < GLITCH * vdd, None
        delay, second = m.get('m_cd_%d' % k), m.get('m_c2_%d' % k)
        ok = (delay is not None and abs(m['m_cend_%d' % k] - expects[k] * vdd) <= GLITCH * vdd
              and (second is None or second * 1e9 > te))
        ok = ok and (nominal is None or delay <= PUSHOUT * nominal)
        return ok, delay
    ok_ref, nominal = verdict(0, None)
    if not ok_ref:
        raise RuntimeError('%s %s (%d,%d): the reference copy fails' % (con['type'], sense, i, j))
    return {'type': con['type'], 'pin': con['pin'], 'sense': sense, 'i': i, 'j': j,
            'value': value, 'offsets': offsets[1:],
            'passes': [verdict(k, nominal)[0] for k in (1, 2)],
            'reference_delay_ns': None if nominal is None else nominal * 1e9}


# ---------------------------------------------------------------- leakage states
def states(cell):
    clock, data, clear, q = roles(cell)
    pins = [clock, data] + ([clear[0]] if clear else [])
    out = []
    for bits in plan.vectors(pins + [q]):
        if clear and bits[clear[0]] == clear[1] and bits[q] == 1:
            continue                       # a cleared flip-flop holds 0
        out.append(bits)
    return out


def state_waves(cell, state):
    clock, data, clear, q = roles(cell)
    fast = fast_slew(cell)
    clk, d, rst = [], [], []
    level_d = 0
    if clear is None:
        clk += [(1.0, True, fast), (1.8, False, fast)]       # Q = 0
    else:
        rst.append((1.0, clear[1] == 0, fast))                # released, Q = 0
    if state[q]:
        d.append((2.0, True, fast))
        clk += [(3.0, True, fast), (3.8, False, fast)]
        level_d = 1
    if state[clock]:
        clk.append((5.0, True, fast))                          # captures D = Q again
    if state[data] != level_d:
        d.append((6.0, bool(state[data]), fast))
    if clear is not None and state[clear[0]] == clear[1]:
        rst.append((7.0, clear[1] == 1, fast))
    pins = {clock: (0, clk), data: (0, d)}
    if clear is not None:
        pins[clear[0]] = (clear[1], rst)
    return pins


def leakage_job(cell, corner, thr, run_dir):
    _, vdd, _ = nd.CORNERS[corner]
    sts = states(cell)
    copies = [(state_waves(cell, st), cell['arcs'][0]['tables']['cell_fall'][1][0]) for st in sts]
    measures = ['.meas tran m_l_%d avg i(vdd%d) from=%gn to=%gn' % (
        k, k, 0.9 * LEAK_RELAX_NS, LEAK_RELAX_NS) for k in range(len(sts))]
    measures += ['.meas tran m_lq_%d find v(o%d_%s) at=%gn' % (k, k, roles(cell)[3], LEAK_RELAX_NS)
                 for k in range(len(sts))]
    m = nd.run(deck(cell, copies, corner, thr, LEAK_RELAX_NS, measures, LEAK_STEP_NS),
               run_dir, 'leakage')
    rows = []
    for k, st in enumerate(sts):
        if int(m['m_lq_%d' % k] > vdd / 2) != st[roles(cell)[3]]:
            raise RuntimeError('leakage state %s: Q did not reach its level' % st)
        rows.append({'inputs': st, 'leakage_pW': -m['m_l_%d' % k] * vdd * 1e12})
    return rows


# ---------------------------------------------------------------- plan and store
def plan_cell(cell, corner, thr, work):
    """(result skeleton, [(key, callable)]) as simulate.plan_cell."""
    result = {'kind': 'flop', 'sequence': None, 'arcs': [], 'data_cap': None,
              'constraints': [], 'states': None}
    jobs = [(('sequence',), lambda: sequence_job(cell, corner, thr, os.path.join(work, 'seq'))),
            (('data_cap',), lambda: data_cap_job(cell, corner, thr, os.path.join(work, 'dcap'))),
            (('states',), lambda: leakage_job(cell, corner, thr, os.path.join(work, 'leak')))]
    for a, arc in enumerate(cell['arcs']):
        result['arcs'].append({'from': arc['from'], 'to': arc['to'], 'when': arc['when'],
                               'type': arc['type'], 'points': []})
        job = clk_q_job if arc['type'] == 'rising_edge' else clear_job
        for i, loads in plan.points_by_slew(arc['tables']['cell_fall'],
                                            cell['pins'][arc['to']].get('max_capacitance')):
            settle = max(plan.settle_hint(arc, i, j, c) for j, c in loads)
            jobs.append((('arc', a), lambda job=job, arc=arc, i=i, loads=loads, settle=settle: job(
                cell, arc, i, loads, settle, corner, thr, os.path.join(work, '%s_%d' % (arc['type'], i)))))
    for con in cell['constraints']:
        for kind in sorted(con['tables']):
            sense = kind.split('_')[0]
            idx1, idx2, _ = con['tables'][kind]
            for i in range(len(idx1)):
                for j in range(len(idx2)):
                    jobs.append((('constraint',), lambda con=con, sense=sense, i=i, j=j: constraint_job(
                        cell, con, sense, i, j, corner, thr,
                        os.path.join(work, 'con_%s_%s_%d_%d' % (con['type'], sense, i, j)))))
    return result, jobs


def store(result, key, value):
    if key[0] == 'constraint':
        result['constraints'].append(value)
    else:
        result[key[0]] = value
