#!/usr/bin/env python3
"""The pieces of char/indep's benches that need no simulator: ramps and waveforms (waves,
arc_bench.ramp_ns), side inputs and points (plan), the Liberty header (cell_view.header),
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
check(plan.side_inputs(mux, {'from': 'S', 'to': 'X', 'when': 'A0&!A1'}) == {'A0': 1, 'A1': 0}, 'side inputs under when')
check(plan.side_inputs(mux, {'from': 'A0', 'to': 'X', 'when': ''}) == {'A1': 0, 'S': 0}, 'the first sensitising vector')
check(raises(ValueError, plan.side_inputs, {'name': 'c', 'inputs': ['A', 'B'], 'outputs': {'Y': 'A'}},
             {'from': 'B', 'to': 'Y', 'when': ''}), 'an arc that cannot be sensitised is an error')
idx = [0.1 * k for k in range(7)]
check(plan.points_by_slew((idx, idx, None), 0.25) ==
      [(0, [(0, 0.0)]), (3, [(3, idx[3])]), (6, [(0, 0.0), (6, idx[6]), ('max_capacitance', 0.25)])],
      'POINTS of a 7x7 table, max_capacitance at the slowest input')
check(plan.points_by_slew(([0.1, 0.2], [0.01, 0.3], None), None) == [(0, [(0, 0.01)])],
      'a small table keeps the points it has; no max_capacitance, no probe')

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
