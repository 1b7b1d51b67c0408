"""Static states of a cell without memory: one copy per input vector, ngspice's operating
point; the power drawn from VDD (its NWell on the same source) and each output's logic level
(above or below VDD / 2).
"""
import ngspice_deck as nd


def simulate(cell, states, corner, run_dir, name):
    """[{'inputs': state, 'leakage_pW': P, 'outputs': {pin: 0/1}}] in the order of states."""
    _, vdd, _ = nd.CORNERS[corner]
    lines = nd.model_lines(corner) + ['.include %s' % cell['netlist'], 'VHI hi 0 %g' % vdd]
    prints = []
    for k, state in enumerate(states):
        nodes = nd.supply_nodes(cell['supplies'], k)
        for pin, value in state.items():
            nodes[pin] = 'hi' if value else '0'
        for pin in cell['outputs']:
            nodes[pin] = 'o%d_%s' % (k, pin)
            prints.append('v(o%d_%s)' % (k, pin))
        lines += ['VDD%d vdd%d 0 %g' % (k, k, vdd),
                  nd.instance('C%d' % k, cell['subckt'], cell['ports'], nodes)]
        prints.append('i(vdd%d)' % k)
    lines += ['.control', 'op', 'print ' + ' '.join(prints), '.endc']
    got = nd.run(lines, run_dir, name)
    out = []
    for k, state in enumerate(states):
        levels = {pin: int(got[('v(o%d_%s)' % (k, pin)).lower()] > vdd / 2) for pin in cell['outputs']}
        out.append({'inputs': state, 'leakage_pW': -got['i(vdd%d)' % k] * vdd * 1e12,
                    'outputs': levels})
    return out
