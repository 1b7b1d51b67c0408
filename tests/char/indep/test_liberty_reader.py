#!/usr/bin/env python3
"""char/indep/liberty_reader.py on tests/cases/indep/tiny.lib and on broken texts."""
from _verdict import TINY, check, done, raises
import liberty_reader as lr

lib = lr.read(TINY)
check(lib.kind == 'library' and lib.name == 'tiny', 'the library group and its name')
check(lib.number('nom_voltage') == 1.2 and lib.attrs['time_unit'] == '1ns', 'simple attributes, quotes removed')
check(lib.complex['capacitive_load_unit'] == ['1', 'pf'], 'a complex attribute')
check([c.name for c in lib.all('cell')] == ['t_inv', 't_dff'], 'cells in order')
inv = lib.find('cell', 't_inv')
check([lk.attrs['when'] for lk in inv.all('leakage_power')] == ['!A', 'A'], 'unnamed groups in order')
a = inv.find('pin', 'A')
check(lr.numbers(a.complex['rise_capacitance_range']) == [0.0018, 0.0022], 'a range')
timing = inv.find('pin', 'Y').find('timing')
idx1, idx2, values = timing.table('cell_rise')
check(idx1 == [0.1, 2.5] and idx2 == [0.01, 0.3] and values == [[0.10, 0.90], [0.30, 1.10]],
      'a table across continued lines')
check(timing.table('no_such_table') is None, 'a missing table is None')
ff = lib.find('cell', 't_dff').find('ff')
check(ff.args == ['IQ', 'IQN'] and ff.attrs['clear'] == '!RB', 'the ff group')
check(lr.parse('/* c */ library (x) { a : 1; }').attrs == {'a': '1'}, 'a comment is skipped')
check(raises(ValueError, lr.parse, 'cell (x) { }'), 'a file without a library group is refused')
check(raises((ValueError, IndexError), lr.parse, 'library (x) { a : 1; '), 'an unclosed group is refused')
done()
