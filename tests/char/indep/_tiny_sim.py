"""A simulation of tests/cases/indep/tiny.lib, made up to agree with it at every point of its
2x2 tables (simulate.py's JSON layout): the unit tests of char/indep judge damaged copies of
tiny.lib against it."""


def edge(inp, out, delay, transition, energy, cin=0.002):
    return dict(input=inp, output=out, delay=delay, transition=transition, energy=energy, cin=cin)


INV = {'kind': 'combinational',
       'states': [{'inputs': {'A': 0}, 'leakage_pW': 100.0, 'outputs': {'Y': 1}},
                  {'inputs': {'A': 1}, 'leakage_pW': 200.0, 'outputs': {'Y': 0}}],
       'arcs': [{'from': 'A', 'to': 'Y', 'when': '', 'points': [
           {'i': 0, 'j': 0, 'slew': 0.1, 'load': 0.01,
            'edges': [edge('rise', 'fall', 0.08, 0.04, 0.001), edge('fall', 'rise', 0.10, 0.05, 0.004)]},
           {'i': 0, 'j': 1, 'slew': 0.1, 'load': 0.3,
            'edges': [edge('rise', 'fall', 0.70, 1.10, 0.002), edge('fall', 'rise', 0.90, 1.50, 0.005)]},
           {'i': 1, 'j': 0, 'slew': 2.5, 'load': 0.01,
            'edges': [edge('rise', 'fall', 0.25, 0.15, 0.003), edge('fall', 'rise', 0.30, 0.20, 0.006)]},
           {'i': 1, 'j': 1, 'slew': 2.5, 'load': 0.3,
            'edges': [edge('rise', 'fall', 0.85, 1.20, 0.004), edge('fall', 'rise', 1.10, 1.60, 0.007)]},
           {'i': 1, 'j': 'max_capacitance', 'slew': 2.5, 'load': 0.2,
            'edges': [edge('rise', 'fall', 0.7, 0.9, 0.004), edge('fall', 'rise', 0.9, 1.2, 0.007)]}]}]}
DFF = {'kind': 'flop', 'arcs': [], 'data_cap': None,
       'states': [{'inputs': {'CLK': 0, 'D': 0, 'RB': 1, 'Q': 0}, 'leakage_pW': 300.0}],
       'sequence': {'pins': {'CLK': [0, [[3.0, True, 0.1]]], 'D': [0, [[2.0, True, 0.1]]],
                             'RB': [0, [[1.0, True, 0.1]]]},
                    'samples': [{'t': 0.5, 'inputs': {}, 'Q': 0}, {'t': 2.8, 'inputs': {}, 'Q': 0},
                                {'t': 3.8, 'inputs': {}, 'Q': 1}]},
       'constraints': [{'type': 'setup_rising', 'pin': 'D', 'sense': 'rise', 'i': i, 'j': j,
                        'value': value, 'offsets': [value - 0.005, value + 0.005],
                        'passes': [False, True]}
                       for (i, j), value in (((0, 0), 0.05), ((0, 1), -0.1), ((1, 0), 0.2),
                                             ((1, 1), 0.06))]}
SIM = {'corner': 'tt', 'cells': {'t_inv': INV, 't_dff': DFF}}
