#!/usr/bin/env python3
"""char/indep/boolexpr.py: Liberty operators, their binding, constants, errors."""
import itertools

from _verdict import check, done, raises
import boolexpr as b


def table(expr, pins):
    return [b.evaluate(expr, dict(zip(pins, v))) for v in itertools.product((0, 1), repeat=len(pins))]


check(table('!A', 'A') == [1, 0], 'not')
check(table("A'", 'A') == [1, 0], 'postfix not')
check(table('A&B', 'AB') == [0, 0, 0, 1] and table('A*B', 'AB') == [0, 0, 0, 1], 'and')
check(table('A B', 'AB') == [0, 0, 0, 1], 'juxtaposition is and')
check(table('A|B', 'AB') == [0, 1, 1, 1] and table('A+B', 'AB') == [0, 1, 1, 1], 'or')
check(table('A^B', 'AB') == [0, 1, 1, 0], 'xor')
check(table('A|B&C', 'ABC') == table('A|(B&C)', 'ABC') != table('(A|B)&C', 'ABC'), 'and binds before or')
check(table('!(A&B)', 'AB') == [1, 1, 1, 0], 'parentheses')
mux = [b.evaluate('(A0&!S)|(A1&S)', dict(A0=a0, A1=a1, S=s)) for a0, a1, s in
       itertools.product((0, 1), repeat=3)]
check(mux == [0, 0, 0, 1, 1, 0, 1, 1], 'the mux function')
check(b.evaluate('1', {}) == 1 and b.evaluate('0', {}) == 0, 'constants')
check(b.names('(A0&!S)|(A1&S)') == ['A0', 'A1', 'S'], 'names')
check(raises(KeyError, b.evaluate, 'A&B', {'A': 1}), 'a pin without a value is an error')
check(raises(ValueError, b.evaluate, 'A&', {'A': 1}), 'an expression that ends early is an error')
check(raises(ValueError, b.evaluate, '(A', {'A': 1}), 'a missing ) is an error')
check(raises(ValueError, b.evaluate, 'A$B', {'A': 1, 'B': 0}), 'an unknown character is an error')
done()
