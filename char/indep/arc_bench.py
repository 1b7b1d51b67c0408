"""One timing arc of a combinational cell at one input transition, for several loads: the
input rises then falls (a `pulse` source), one cell copy per load, and ngspice's own `.meas`
gives every figure the Liberty holds for that point:

  delay       input threshold crossing -> first output threshold crossing after the edge
  transition  |t(upper) - t(lower)| of the output / slew_derate; the sign says the direction
  energy      VDD * (charge from VDD over the edge window - C_load * dV on a rising output)
              minus the static power of the states before and after the edge (their operating
              points, state_bench) over the window: energy() once those are known. A current
              read off the waveform's end would not do: a heavy load's tail still charges there
  input cap   |charge from the input source over its ramp| / VDD

Each window ends when the output has settled (within SETTLED of a rail); a window too short
is lengthened (twice at most) before the point is given up.
"""
import ngspice_deck as nd

# A window ends only with the output this close to a rail (fraction of VDD): what is left of
# an edge would flow in the next window, as up to SETTLED * C * VDD^2 of false energy.
SETTLED = 0.001
LONGER_TRIES = 3


def ramp_ns(slew, thr):
    """Full 0-100 % ramp whose lower-to-upper threshold time, derated, is the table slew."""
    return slew * thr['derate'] / (thr['upper'] - thr['lower'])


def deck(cell, arc, side, slew, loads, settle, corner, thr):
    """Deck lines; window ends are (t0, t_mid, t_end) in ns."""
    _, vdd, _ = nd.CORNERS[corner]
    ramp = ramp_ns(slew, thr)
    t0 = 0.1
    t_mid = t0 + ramp + settle
    t_end = t_mid + ramp + settle
    lines = nd.model_lines(corner) + ['.include %s' % cell['netlist'], 'VHI hi 0 %g' % vdd]
    for k, load in enumerate(loads):
        nodes = nd.supply_nodes(cell['supplies'], k)
        for pin, value in side.items():
            nodes[pin] = 'hi' if value else '0'
        nodes[arc['from']] = 'in%d' % k
        for pin in cell['outputs']:
            nodes[pin] = 'o%d_%s' % (k, pin)
        out = 'o%d_%s' % (k, arc['to'])
        lines += ['VDD%d vdd%d 0 %g' % (k, k, vdd),
                  'VIN%d in%d 0 pulse(0 %g %gn %gn %gn %gn 1000n)' % (
                      k, k, vdd, t0, ramp, ramp, settle),
                  nd.instance('C%d' % k, cell['subckt'], cell['ports'], nodes),
                  'CL%d %s 0 %gp' % (k, out, load)]
        for e, ts, te in (('r', t0, t_mid), ('f', t_mid, t_end)):
            lines += edge_measures(k, e, 'in%d' % k, 'vin%d' % k, out, ts, te, ramp, vdd, thr)
    lines.append('.tran 1p %gn 0 %gn' % (t_end + nd.TAIL_NS, nd.STEP_BOUND_NS))
    return lines, (t0, t_mid, t_end, ramp)


def edge_measures(k, e, src, src_source, out, ts, te, ramp, vdd, thr):
    """`.meas` lines of copy k's edge e in the window [ts, te] (ns): source node src (driven
    by voltage source src_source) makes one ramp from ts, the output node is out."""
    at = 'td=%gn' % ts
    return [
        '.meas tran m_d_%d_%s trig v(%s) val=%g %s cross=1 targ v(%s) val=%g %s cross=1'
        % (k, e, src, vdd * thr['input'], at, out, vdd * thr['output'], at),
        '.meas tran m_t_%d_%s trig v(%s) val=%g %s cross=1 targ v(%s) val=%g %s cross=1'
        % (k, e, out, vdd * thr['lower'], at, out, vdd * thr['upper'], at),
        '.meas tran m_qin_%d_%s integ i(%s) from=%gn to=%gn' % (k, e, src_source, ts, ts + ramp),
        '.meas tran m_qdd_%d_%s integ i(vdd%d) from=%gn to=%gn' % (k, e, k, ts, te),
        '.meas tran m_vb_%d_%s find v(%s) at=%gn' % (k, e, out, ts),
        '.meas tran m_ve_%d_%s find v(%s) at=%gn' % (k, e, out, te)]


def edge_figures(m, k, e, ts, te, ramp, load, vdd, thr, before, after):
    """Figures of copy k, edge e ('r' input rising, 'f' falling), or None if not settled;
    before / after: the static states (pin levels) on either side of the edge."""
    v_end = m.get('m_ve_%d_%s' % (k, e))
    if v_end is None or min(abs(v_end), abs(v_end - vdd)) > SETTLED * vdd:
        return None
    delay, trans = m.get('m_d_%d_%s' % (k, e)), m.get('m_t_%d_%s' % (k, e))
    if delay is None or trans is None:
        raise RuntimeError('copy %d edge %s: the output did not switch' % (k, e))
    out_rises = trans > 0
    t50 = ts + ramp * thr['input']
    q_vdd = -m['m_qdd_%d_%s' % (k, e)]
    q_load = load * 1e-12 * (v_end - m['m_vb_%d_%s' % (k, e)]) if out_rises else 0.0
    return {'input': 'rise' if e == 'r' else 'fall', 'output': 'rise' if out_rises else 'fall',
            'delay': delay * 1e9, 'transition': abs(trans) * 1e9 / thr['derate'],
            'dynamic_pJ': vdd * (q_vdd - q_load) * 1e12,
            'static': [[before, t50 - ts], [after, te - t50]],
            'cin': abs(m['m_qin_%d_%s' % (k, e)]) / vdd * 1e12}


def energy(edge, leakage_pW):
    """The edge's internal energy (pJ); leakage_pW(state) is a state's static power."""
    return edge['dynamic_pJ'] - sum(leakage_pW(state) * t for state, t in edge['static']) * 1e-9


def simulate(cell, arc, side, slew, loads, settle, corner, thr, run_dir, name):
    """[{'load', 'edges': [rise-input figures, fall-input figures]}] for each load."""
    _, vdd, _ = nd.CORNERS[corner]
    for _ in range(LONGER_TRIES):
        lines, (t0, t_mid, t_end, ramp) = deck(cell, arc, side, slew, loads, settle, corner, thr)
        m = nd.run(lines, run_dir, name)
        rows = []
        for k, load in enumerate(loads):
            low, high = dict(side, **{arc['from']: 0}), dict(side, **{arc['from']: 1})
            edges = [edge_figures(m, k, 'r', t0, t_mid, ramp, load, vdd, thr, low, high),
                     edge_figures(m, k, 'f', t_mid, t_end, ramp, load, vdd, thr, high, low)]
            if None in edges:
                break
            rows.append({'load': load, 'edges': edges})
        if len(rows) == len(loads):
            return rows
        settle *= 2
    raise RuntimeError('%s: the output never settled (window %g ns)' % (name, settle))
