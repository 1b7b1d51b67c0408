#!/usr/bin/env python3
"""The pieces of char/indep's benches that need no simulator: ramps and waveforms (waves,
arc_bench.ramp_ns), side states and points (plan), the worst of the side states (worst_state),
the Liberty header (cell_view.header),
ports and instances (ngspice_deck), an edge's energy (arc_bench.energy)."""
import os
import tempfile

from _verdict import TINY, check, done, raises
import arc_bench
import cell_view
import liberty_reader as lr
import ngspice_deck as nd
import plan
import waves
import worst_state

THR = cell_view.header(lr.read(TINY))
check(THR == {'input': 0.5, 'output': 0.5, 'lower': 0.2, 'upper': 0.8, 'derate': 1.0},
      'header: thresholds as fractions, the derate')
check(abs(arc_bench.ramp_ns(0.3, THR) - 0.5) < 1e-12, 'a 0.3 ns 20-80 % slew is a 0.5 ns ramp')
text = open(TINY).read().replace('input_threshold_pct_fall : 50', 'input_threshold_pct_fall : 40')
check(raises(ValueError, cell_view.header, lr.parse(text)), 'rise and fall thresholds that differ are refused')

src = waves.pwl(0, [(1.0, True, 0.3), (3.0, False, 0.3)], 1.2, THR)
check(src == 'pwl(0n 0 0.75n 0 1.25n 1.2 2.75n 1.2 3.25n 0)', 'pwl: ramps centred on the threshold times (%s)' % src)
check(raises(ValueError, waves.pwl, 0, [(1.0, True, 0.3), (1.1, False, 0.3)], 1.2, THR), 'overlapping ramps are refused')
check(raises(ValueError, waves.pwl, 1, [(1.0, True, 0.3)], 1.2, THR), 'an event that changes nothing is refused')
check([waves.level_at(0, [(1.0, True, 0.3), (3.0, False, 0.3)], t) for t in (0.5, 2.0, 4.0)] == [0, 1, 0], 'level_at')

mux = {'name': 'm', 'inputs': ['A0', 'A1', 'S'], 'outputs': {'X': '(A0&!S)|(A1&S)'}}
check(plan.sensitising_states(mux, {'from': 'S', 'to': 'X', 'when': 'A0&!A1'}) == [{'A0': 1, 'A1': 0}],
      'side states under when: the one that meets it')
check(plan.sensitising_states(mux, {'from': 'A0', 'to': 'X', 'when': ''}) == [{'A1': 0, 'S': 0}, {'A1': 1, 'S': 0}],
      'an arc without when: every sensitising state, in counting order')
aoi = {'name': 'a', 'inputs': ['A1', 'A2', 'B1'], 'outputs': {'Y': '!((A1&A2)|B1)'}}
check(plan.sensitising_states(aoi, {'from': 'B1', 'to': 'Y', 'when': ''}) ==
      [{'A1': 0, 'A2': 0}, {'A1': 0, 'A2': 1}, {'A1': 1, 'A2': 0}], 'aoi21 B1: three states')
check(raises(ValueError, plan.sensitising_states, {'name': 'c', 'inputs': ['A', 'B'], 'outputs': {'Y': 'A'}},
             {'from': 'B', 'to': 'Y', 'when': ''}), 'an arc that cannot be sensitised is an error')


def edges(rise_out_delay, fall_out_delay, energy=0.002):
    return [{'input': 'rise', 'output': 'fall', 'delay': fall_out_delay, 'transition': fall_out_delay / 2,
             'energy': energy, 'cin': 0.001},
            {'input': 'fall', 'output': 'rise', 'delay': rise_out_delay, 'transition': rise_out_delay / 2,
             'energy': -energy, 'cin': 0.002}]


fast = {'i': 0, 'j': 0, 'side': {'A1': 0, 'A2': 0}, 'edges': edges(0.03, 0.05, 0.001)}
slow = {'i': 0, 'j': 0, 'side': {'A1': 1, 'A2': 0}, 'edges': edges(0.05, 0.04, 0.003)}
other = {'i': 3, 'j': 3, 'side': {'A1': 0, 'A2': 0}, 'edges': edges(0.4, 0.3)}
for order in ([fast, slow, other], [slow, other, fast]):
    merged = worst_state.points({'from': 'B1', 'to': 'Y', 'points': order})
    at00 = [p for p in merged if (p['i'], p['j']) == (0, 0)][0]
    rise = [e for e in at00['edges'] if e['output'] == 'rise'][0]
    fall = [e for e in at00['edges'] if e['output'] == 'fall'][0]
    check(len(merged) == 2 and at00['states'] == 2 and rise['delay'] == 0.05 and fall['delay'] == 0.05
          and rise['transition'] == 0.025 and fall['energy'] == 0.003 and rise['energy'] == -0.001,
          'worst state, %s first: each figure the largest of the states' % order[0]['side'])
check(fast['edges'][0]['delay'] == 0.05 and slow['edges'][1]['delay'] == 0.05, 'merging leaves the points alone')
check(worst_state.state_points({'points': [fast, slow, other]}, {'A1': 0, 'A2': 0}) == [fast, other],
      "one state's points")
flipped = dict(slow, edges=[dict(e, output='rise') for e in slow['edges']])
check(raises(ValueError, worst_state.points, {'from': 'B1', 'to': 'Y', 'points': [fast, flipped]}),
      'a state that switches the output the other way is an error')
idx = [0.1 * k for k in range(7)]
every = plan.points_by_slew((idx, idx, None), 0.25)
check([i for i, _ in every] == list(range(7)) and
      all([j for j, _ in loads] == list(range(7)) for _, loads in every[:-1]) and
      every[-1][1] == [(j, idx[j]) for j in range(7)] + [('max_capacitance', 0.25)],
      'every point of a 7x7 table, max_capacitance at the slowest input (issue 42)')
check(plan.points_by_slew(([0.1, 0.2], [0.01, 0.3], None), None) ==
      [(0, [(0, 0.01), (1, 0.3)]), (1, [(0, 0.01), (1, 0.3)])],
      'a 2x2 table: its four points; no max_capacitance, no probe')

with tempfile.TemporaryDirectory() as d:
    net = os.path.join(d, 'n.spice')
    open(net, 'w').write('* x\n.subckt ctx_c VSS VDD\n+ Y A\nM1 Y A VSS VSS n w=1u l=1u\n.ends\n')
    ports = nd.subckt_ports(net, 'ctx_c')
    check(ports == ['VSS', 'VDD', 'Y', 'A'], 'ports across a continuation line')
    check(raises(ValueError, nd.subckt_ports, net, 'nosuch'), 'an unknown subckt is an error')
    check(nd.instance('C0', 'ctx_c', ports, {'VSS': '0', 'VDD': 'v', 'Y': 'y', 'A': 'a'}) == 'XC0 0 v y a ctx_c',
          'an instance by port name')
    check(raises(ValueError, nd.instance, 'C0', 'ctx_c', ports, {'VSS': '0'}), 'a port without a node is an error')
check(nd.supply_nodes({'VDD': 'primary_power', 'VNW': 'nwell', 'VSS': 'primary_ground', 'VPW': 'pwell'}, 3) ==
      {'VDD': 'vdd3', 'VNW': 'vdd3', 'VSS': '0', 'VPW': '0'}, 'supplies: VDD and NWell on the copy source')

edge = {'dynamic_pJ': 0.01, 'static': [[{'A': 0}, 2.0], [{'A': 1}, 3.0]]}
leak = {0: 100.0, 1: 1000.0}
check(abs(arc_bench.energy(edge, lambda st: leak[st['A']]) - (0.01 - (200.0 + 3000.0) * 1e-9)) < 1e-15,
      'energy: the static power of each state over its part of the window comes off')
done()
