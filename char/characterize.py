#!/usr/bin/env python3
"""NLDM characterisation of one cell with ngspice (kit sg13_lv models).

  characterize.py --spec char/cells/X.json --netlist X.spice [--subckt X] --corner tt
                  --out build/char/tt/X.json [--lef lib/yabis.lef] [--jobs N] [--work DIR]

--corner may be a comma list (tt,ss,ff); then --out must contain '{corner}'.
The netlist's port order is unknown: ports are connected by name.

Per arc (from spec "arcs") and per side state that sensitises it (every one meeting its `when`;
the tables hold, entry by entry, the largest over those states: a timing tool uses an arc
without `when` in all of them), for each of the kit's 7 input transitions one ngspice deck holds
7 copies of the cell (one per load of the kit's index_2), each with its own VDD and input
source, driven by a rising then a falling linear ramp whose threshold-to-threshold time equals
the index value (times slew_derate_from_library).  The binary raw file is analysed with numpy:
  delay       = output crossing at output_threshold_pct - input crossing at input_threshold_pct
  transition  = (t(slew_upper) - t(slew_lower)) / slew_derate_from_library
  energy      = VDD * (Q_VDD - leakage*t) - C_load*VDD^2 (rising output) ; VDD*(Q_VDD - leak) (falling)
  input cap   = |charge delivered by the input source over the edge| / VDD
Leakage: DC operating point for every input state (one deck, one copy per state).
Decks run in parallel (os.cpu_count() processes).
"""
import argparse
import itertools
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common as C  # noqa: E402
import entry  # noqa: E402  (flow/, on the path through common)

# settle time after an input edge (ns) before the next one, per corner, plus the ramp itself
SETTLE_NS = {'tt': 4.0, 'ff': 3.0, 'ss': 8.0}


# ---------------------------------------------------------------- arc set-up
def sensitizing_states(spec, arc):
    """Every side-input state (meeting the arc's `when`) under which `to` follows `from`, in
    counting order; returns ([side dict, ...], out for from=1). A timing tool uses an arc
    without `when` in each of these states, so its tables must hold the slowest (issue 40)."""
    fn = C.parse_function(spec['outputs'][arc['to']])
    others = [p for p in spec['inputs'] if p != arc['from']]
    when = C.parse_function(arc['when']) if arc.get('when') else None
    states, senses = [], set()
    for vals in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, vals))
        if when and not when(side):
            continue
        lo = fn(dict(side, **{arc['from']: 0}))
        hi = fn(dict(side, **{arc['from']: 1}))
        if lo != hi:
            states.append(side)
            senses.add(hi)
    if not states:
        raise ValueError('arc %s->%s cannot be sensitised' % (arc['from'], arc['to']))
    if len(senses) > 1:
        raise ValueError('arc %s->%s follows its input in both senses: give each a `when`' % (
            arc['from'], arc['to']))
    return states, senses.pop()


def slowest(per_state):
    """One table set from several states' (same keys, same shape): entry by entry the largest,
    the figure an arc without `when` must hold for every state (delay, transition, energy)."""
    first = per_state[0]
    return {k: [[max(t[k][i][j] for t in per_state) for j in range(len(row))]
                for i, row in enumerate(first[k])] for k in first}


def connections(spec, k, inputs_nodes, outputs_nodes):
    conn = {}
    for pin, kind in spec['supplies'].items():
        conn[pin] = {'power': 'vdd%d' % k, 'nwell': 'vdd%d' % k,
                     'ground': 'vss%d' % k, 'pwell': 'vss%d' % k}[kind]
    conn.update(inputs_nodes)
    conn.update(outputs_nodes)
    return conn


# ---------------------------------------------------------------- decks
def ramp_time(slew_ns, hdr, rising):
    sfx = 'rise' if rising else 'fall'
    lo = hdr['slew_lower_threshold_pct_' + sfx] / 100.0
    hi = hdr['slew_upper_threshold_pct_' + sfx] / 100.0
    return slew_ns * hdr['slew_derate_from_library'] / (hi - lo)


def timing_deck(ctx, arc, side, slew, loads, settle):
    """Deck: rising then falling input ramp on arc['from'], one cell copy per load."""
    vdd = ctx['vdd']
    hdr = ctx['hdr']
    tr = ramp_time(slew, hdr, True)
    tf = ramp_time(slew, hdr, False)
    t0 = 0.05
    t1 = t0 + tr + settle
    t2 = t1 + tf + settle
    lines = ['* timing %s %s->%s slew %g' % (ctx['cell'], arc['from'], arc['to'], slew)]
    lines += C.model_lines(ctx['corner'])
    lines.append('.include %s' % ctx['netlist'])
    lines.append('VHI hi 0 %.6g' % vdd)
    lines.append('VLO lo 0 0')
    saves = []
    for k, cl in enumerate(loads):
        lines.append('VDD%d vdd%d 0 %.6g' % (k, k, vdd))
        lines.append('VSS%d vss%d 0 0' % (k, k))
        lines.append('VIN%d in%d 0 pwl(0 0 %.6gn 0 %.6gn %.6g %.6gn %.6g %.6gn 0 %.6gn 0)' % (
            k, k, t0, t0 + tr, vdd, t1, vdd, t1 + tf, t2))
        ins = {p: ('hi' if v else 'lo') for p, v in side.items()}
        ins[arc['from']] = 'in%d' % k
        outs = {o: ('out%d_%s' % (k, o)) for o in ctx['spec']['outputs']}
        lines.append(C.instance_line('XC%d' % k, ctx['subckt'], ctx['ports'],
                                     connections(ctx['spec'], k, ins, outs)))
        lines.append('CL%d out%d_%s 0 %.6gp' % (k, k, arc['to'], cl))
        saves += ['v(in%d)' % k, 'v(out%d_%s)' % (k, arc['to']), 'i(vdd%d)' % k, 'i(vin%d)' % k]
    # Print step: 1/100 of the input ramp, 4-20 ps. The step over an edge is set by
    # C.TRANSIENT_ACCURACY; C.STEP_BOUND_NS bounds it between edges.
    tstep = min(max(tr / 100.0, 0.004), 0.02) * ctx.get('step_scale', 1.0)
    lines.append(C.TRANSIENT_ACCURACY)
    lines += ['.control', 'set filetype=binary', 'save ' + ' '.join(saves),
              'tran %.6gn %.6gn 0 %.6gn' % (tstep, t2, C.STEP_BOUND_NS), 'write %s.raw' % ctx['name_hint'], '.endc', '.end']
    return '\n'.join(lines) + '\n', (t0, tr, t1, tf, t2)


def crossing(t, v, level, direction, start):
    """First time at/after `start` where v crosses level in direction (+1 up, -1 down)."""
    i0 = np.searchsorted(t, start)
    seg = v[i0:] - level
    if direction > 0:
        idx = np.nonzero((seg[:-1] < 0) & (seg[1:] >= 0))[0]
    else:
        idx = np.nonzero((seg[:-1] > 0) & (seg[1:] <= 0))[0]
    if len(idx) == 0:
        return None
    i = i0 + idx[0]
    a, b = v[i] - level, v[i + 1] - level
    return t[i] + (t[i + 1] - t[i]) * (a / (a - b))


def integrate(t, y, ta, tb):
    """Trapezoid integral of y over [ta, tb] with interpolated end points."""
    ia = np.searchsorted(t, ta)
    ib = np.searchsorted(t, tb)
    tt = np.concatenate(([ta], t[ia:ib], [tb]))
    yy = np.concatenate(([np.interp(ta, t, y)], y[ia:ib], [np.interp(tb, t, y)]))
    return float(np.sum((tt[1:] - tt[:-1]) * (yy[1:] + yy[:-1]) * 0.5))


def analyse_timing(ctx, raw, k, times, out_rises_with_input, cl):
    """Return two edge results (input rise, input fall) for copy k."""
    hdr = ctx['hdr']
    vdd = ctx['vdd']
    t = raw['time'] * 1e9  # ns
    vin = raw['v(in%d)' % k]
    vout = raw[('v(out%d_%s)' % (k, ctx['arc']['to'])).lower()]
    ivdd = -raw['i(vdd%d)' % k]  # current delivered by VDD (A)
    iin = -raw['i(vin%d)' % k]   # current delivered by the input source (A)
    t0, tr, t1, tf, t2 = times
    ramp_time_r, ramp_time_f = tr, tf
    res = []
    for in_rise, ts, te in ((True, t0, t1), (False, t1, t2)):
        out_rise = (in_rise == out_rises_with_input)
        isfx = 'rise' if in_rise else 'fall'
        osfx = 'rise' if out_rise else 'fall'
        d_in = 1 if in_rise else -1
        d_out = 1 if out_rise else -1
        t_in = crossing(t, vin, vdd * hdr['input_threshold_pct_' + isfx] / 100.0, d_in, ts)
        t_out = crossing(t, vout, vdd * hdr['output_threshold_pct_' + osfx] / 100.0, d_out, ts)
        lo = vdd * hdr['slew_lower_threshold_pct_' + osfx] / 100.0
        hi = vdd * hdr['slew_upper_threshold_pct_' + osfx] / 100.0
        if out_rise:
            ta, tb = crossing(t, vout, lo, 1, ts), crossing(t, vout, hi, 1, ts)
        else:
            ta, tb = crossing(t, vout, hi, -1, ts), crossing(t, vout, lo, -1, ts)
        if None in (t_in, t_out, ta, tb) or t_out > te or tb > te:
            raise RuntimeError('%s: output did not switch (copy %d, edge %s)' % (
                ctx['name_hint'], k, isfx))
        # settled? output within C.SETTLED_FRACTION of its rail at the end of the window
        v_end = float(np.interp(te, t, vout))
        if abs(v_end - (vdd if out_rise else 0.0)) > C.SETTLED_FRACTION * vdd:
            return None
        # charges (window times in ns -> s)
        # The energy needs the static (leakage) VDD current before and after the edge; it
        # comes from the DC leakage deck (assemble()), not from the waveform's tail.
        q_vdd = integrate(t, ivdd, ts, te) * 1e-9
        # load charge actually delivered (C * dV over the window; rising output only,
        # a falling output discharges the load into VSS, not from VDD)
        v_start = float(np.interp(ts, t, vout))
        q_load = cl * 1e-12 * (v_end - v_start) if out_rise else 0.0
        # input capacitance: charge delivered by the input source while it ramps
        t_ramp_end = ts + (ramp_time_r if in_rise else ramp_time_f)
        q_in = integrate(t, iin, ts, t_ramp_end) * 1e-9
        res.append({
            'in_rise': in_rise, 'out_rise': out_rise,
            'delay': t_out - t_in,
            'transition': (tb - ta) / hdr['slew_derate_from_library'],
            'q_dyn_C': q_vdd - q_load,       # charge from VDD beyond the load's share
            't_pre_ns': t_in - ts, 't_post_ns': te - t_in,
            'cin_pF': abs(q_in) / vdd * 1e12,
        })
    return res


def run_timing_job(ctx, a, arc, side, out_hi_when_from_hi, i, slew, loads, v=0):
    settle = SETTLE_NS[ctx['corner']]
    for attempt in range(4):
        # The arc and state indices keep two arcs of the same pins (xor: A->X when B, when !B)
        # and two side states of one arc from sharing a deck and raw file while both run.
        c = dict(ctx, arc=arc, name_hint='t%d_v%d_%s_%s_%d' % (a, v, arc['from'], arc['to'], i))
        deck, times = timing_deck(c, arc, side, slew, loads, settle)
        C.run_ngspice(deck, ctx['work'], c['name_hint'])
        raw = C.read_raw(os.path.join(ctx['work'], c['name_hint'] + '.raw'))
        rows = []
        ok = True
        for k, cl in enumerate(loads):
            r = analyse_timing(c, raw, k, times, bool(out_hi_when_from_hi), cl)
            if r is None:
                ok = False
                break
            rows.append(r)
        if ok:
            return i, rows
        settle *= 2.0
        sys.stderr.write('%s: not settled, retry with settle %g ns\n' % (c['name_hint'], settle))
    raise RuntimeError('%s: output never settled' % c['name_hint'])


def leakage_job(ctx, states):
    vdd = ctx['vdd']
    lines = ['* leakage %s' % ctx['cell']] + C.model_lines(ctx['corner'])
    lines.append('.include %s' % ctx['netlist'])
    lines.append('VHI hi 0 %.6g' % vdd)
    lines.append('VLO lo 0 0')
    saves = []
    for k, st in enumerate(states):
        lines.append('VDD%d vdd%d 0 %.6g' % (k, k, vdd))
        lines.append('VSS%d vss%d 0 0' % (k, k))
        ins = {p: ('hi' if v else 'lo') for p, v in st.items()}
        outs = {o: ('out%d_%s' % (k, o)) for o in ctx['spec']['outputs']}
        lines.append(C.instance_line('XC%d' % k, ctx['subckt'], ctx['ports'],
                                     connections(ctx['spec'], k, ins, outs)))
        saves.append('i(vdd%d)' % k)
    lines += ['.control', 'set filetype=binary', 'save ' + ' '.join(saves), 'op',
              'write leak.raw', '.endc', '.end']
    C.run_ngspice('\n'.join(lines) + '\n', ctx['work'], 'leak')
    raw = C.read_raw(os.path.join(ctx['work'], 'leak.raw'))
    return [-float(raw['i(vdd%d)' % k][0]) * vdd * 1e12 for k in range(len(states))]  # pW


# ---------------------------------------------------------------- driver
def plan_corner(spec, netlist, subckt, corner, work, hdr, step_scale=1.0):
    """Returns (ctx, list of job callables, assemble function)."""
    name, ports = C.read_subckt_ports(netlist, subckt)
    vdd = C.CORNERS[corner]['vdd']
    ctx = dict(spec=spec, cell=spec['cell'], netlist=os.path.abspath(netlist), subckt=name,
               ports=ports, corner=corner, vdd=vdd, hdr=hdr, work=work, step_scale=step_scale)
    pins_needed = set(spec['inputs']) | set(spec['outputs']) | set(spec['supplies'])
    if {p.lower() for p in ports} != {p.lower() for p in pins_needed}:
        raise ValueError('subckt %s ports %s != spec pins %s' % (name, ports, sorted(pins_needed)))
    idx1, idx2 = hdr['index_1'], hdr['index_2']
    jobs = []
    arcs_setup = []
    for a, arc in enumerate(spec.get('arcs', [])):
        sides, hi = sensitizing_states(spec, arc)
        sense = 'positive_unate' if hi else 'negative_unate'
        if arc.get('sense') and arc['sense'] != sense:
            raise ValueError('arc %s->%s: spec says %s, function gives %s under %s' % (
                arc['from'], arc['to'], arc['sense'], sense, sides))
        arcs_setup.append((arc, sides, hi, sense))
        for v, side in enumerate(sides):
            for i, slew in enumerate(idx1):
                jobs.append(('t', (a, v), (lambda a=a, v=v, arc=arc, side=side, hi=hi, i=i, slew=slew:
                                           run_timing_job(ctx, a, arc, side, hi, i, slew, idx2, v))))
    states = [dict(zip(spec['inputs'], v))
              for v in itertools.product((0, 1), repeat=len(spec['inputs']))]
    jobs.append(('l', None, lambda: leakage_job(ctx, states)))

    def state_key(st):
        return tuple(int(st[p]) for p in spec['inputs'])

    def state_tables(results, key, arc, side, leak_i, cin):
        """The six tables of one arc in one side state; its input charges go into cin."""
        tabs = {k: [[None] * len(idx2) for _ in idx1] for k in
                ('cell_rise', 'cell_fall', 'rise_transition', 'fall_transition',
                 'rise_power', 'fall_power')}
        for (kind, kk, _), r in results:
            if kind != 't' or kk != key:
                continue
            i, rows = r
            for j, edges in enumerate(rows):
                for e in edges:
                    o = 'rise' if e['out_rise'] else 'fall'
                    tabs['cell_' + o][i][j] = e['delay']
                    tabs[o + '_transition'][i][j] = e['transition']
                    # static VDD current (A) in the state before / after the edge
                    before = dict(side, **{arc['from']: 0 if e['in_rise'] else 1})
                    after = dict(side, **{arc['from']: 1 if e['in_rise'] else 0})
                    q_leak = (leak_i[state_key(before)] * e['t_pre_ns'] +
                              leak_i[state_key(after)] * e['t_post_ns']) * 1e-9
                    tabs[o + '_power'][i][j] = vdd * (e['q_dyn_C'] - q_leak) * 1e12  # pJ
                    cin[arc['from']]['rise' if e['in_rise'] else 'fall'].append(e['cin_pF'])
        return tabs

    def assemble(results):
        out = {'cell': spec['cell'], 'corner': corner, 'library': C.CORNERS[corner]['lib'],
               'vdd': vdd, 'temperature': C.CORNERS[corner]['temp'],
               'footprint': spec.get('footprint', ''), 'inputs': spec['inputs'],
               'outputs': spec['outputs'], 'supplies': spec['supplies'],
               'index_1': idx1, 'index_2': idx2, 'arcs': [], 'pins': {}}
        cin = {p: {'rise': [], 'fall': []} for p in spec['inputs']}
        leak = [r for (kind, _, _), r in results if kind == 'l'][0]
        leak_i = {state_key(st): v * 1e-12 / vdd for st, v in zip(states, leak)}  # A
        for a, (arc, sides, hi, sense) in enumerate(arcs_setup):
            per_state = [state_tables(results, (a, v), arc, side, leak_i, cin)
                         for v, side in enumerate(sides)]
            entry = {'from': arc['from'], 'to': arc['to'], 'sense': sense,
                     'side_states': sides, 'tables': slowest(per_state)}
            if arc.get('when'):
                entry['when'] = arc['when']
            out['arcs'].append(entry)
        for p in spec['inputs']:
            r = cin[p]['rise']
            f = cin[p]['fall']
            out['pins'][p] = {
                'rise_capacitance': float(np.mean(r)) if r else None,
                'fall_capacitance': float(np.mean(f)) if f else None,
                'rise_capacitance_range': [float(min(r)), float(max(r))] if r else None,
                'fall_capacitance_range': [float(min(f)), float(max(f))] if f else None,
            }
        out['leakage'] = [{'when': C.when_string(st), 'value': v} for st, v in zip(states, leak)]
        out['cell_leakage_power'] = float(np.mean(leak))
        return out

    return jobs, assemble


def physical_only(spec, corner, netlist, subckt, work):
    out = {'cell': spec['cell'], 'corner': corner, 'library': C.CORNERS[corner]['lib'],
           'vdd': C.CORNERS[corner]['vdd'], 'temperature': C.CORNERS[corner]['temp'],
           'footprint': spec.get('footprint', ''), 'inputs': [],
           # A tie cell is physical but keeps its constant output pin.
           'outputs': dict(spec.get('outputs', {})),
           'supplies': spec['supplies'], 'arcs': [], 'pins': {}, 'leakage': [],
           'cell_leakage_power': 0.0, 'physical_only': True}
    for k in ('is_filler_cell', 'is_tap_cell', 'is_decap_cell'):
        if spec.get(k):
            out[k] = True
    if netlist:  # a DC leakage figure (decap, tap): one operating point
        name, ports = C.read_subckt_ports(netlist, subckt)
        ctx = dict(spec=spec, cell=spec['cell'], netlist=os.path.abspath(netlist), subckt=name,
                   ports=ports, corner=corner, vdd=out['vdd'], work=work)
        out['cell_leakage_power'] = leakage_job(ctx, [{}])[0] + 0.0  # no '-0' for a cell without devices
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument('--spec', required=True)
    ap.add_argument('--netlist')
    ap.add_argument('--subckt')
    ap.add_argument('--corner', required=True, help='tt, ss, ff or a comma list')
    ap.add_argument('--out', required=True, help="output JSON ('{corner}' is substituted)")
    ap.add_argument('--lef', default=None, help='take the area from this LEF (MACRO SIZE) if present')
    ap.add_argument('--jobs', type=int, default=os.cpu_count())
    ap.add_argument('--work', default=None, help='scratch folder (default build/char/work)')
    ap.add_argument('--step-scale', type=float, default=1.0, help=argparse.SUPPRESS)
    args = ap.parse_args(argv)
    corners = args.corner.split(',')
    entry.check(kit=True, files=[('spec', args.spec), ('netlist', args.netlist), ('LEF', args.lef)],
                outputs=[args.out.replace('{corner}', c) for c in corners],
                scratch=[args.work or os.path.join('build', 'char', 'work')])
    if args.netlist:
        C.read_subckt_ports(args.netlist, args.subckt)  # an unknown --subckt stops here

    spec = C.load_json(args.spec)
    for c in corners:
        if c not in C.CORNERS:
            ap.error('unknown corner %s' % c)
    if len(corners) > 1 and '{corner}' not in args.out:
        ap.error("--out must contain '{corner}' with several corners")
    area = C.lef_area(args.lef, spec['cell']) if args.lef else None
    if area is None:
        area = spec.get('area')
    if area is None:
        ap.error('no area: give it in the spec or a LEF with MACRO %s' % spec['cell'])
    work_root = args.work or os.path.join('build', 'char', 'work')
    t_start = time.time()
    all_jobs = []
    assemblers = {}
    physical = {}
    for c in corners:
        work = os.path.abspath(os.path.join(work_root, c, spec['cell']))
        os.makedirs(work, exist_ok=True)
        if not spec.get('inputs'):
            physical[c] = physical_only(spec, c, args.netlist, args.subckt, work)
            continue
        if not args.netlist:
            ap.error('--netlist is needed for a cell with signal pins')
        hdr = C.kit_header(c)
        jobs, assemble = plan_corner(spec, args.netlist, args.subckt, c, work, hdr,
                                     args.step_scale)
        assemblers[c] = (assemble, hdr)
        all_jobs += [(c, j) for j in jobs]
    results = {c: [] for c in corners}
    if all_jobs:
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            # slowest corner first, so that the pool drains evenly
            order = {'ss': 0, 'tt': 1, 'ff': 2}
            ordered = sorted(all_jobs, key=lambda cj: order[cj[0]])
            futs = [(c, (kind, a, None), pool.submit(fn)) for c, (kind, a, fn) in ordered]
            for c, key, f in futs:
                results[c].append((key, f.result()))
    for c in corners:
        if c in physical:
            out = physical[c]
        else:
            assemble, hdr = assemblers[c]
            out = assemble(results[c])
            out['thresholds'] = {k: hdr[k] for k in hdr if 'pct' in k or k == 'slew_derate_from_library'}
            out['templates'] = hdr['templates']
            out['delay_template'] = hdr['delay_template']
            out['power_template'] = hdr['power_template']
        out['area'] = area
        path = args.out.replace('{corner}', c)
        C.write_json(path, out)
        print('wrote %s' % path)
    print('characterised %s at %s in %.1f s (%d decks, %d jobs)' % (
        spec['cell'], ','.join(corners), time.time() - t_start, len(all_jobs), args.jobs))
    return 0


if __name__ == '__main__':
    entry.run(main)
