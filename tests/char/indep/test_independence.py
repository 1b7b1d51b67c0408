#!/usr/bin/env python3
"""The independent check shares no code with the characteriser: no module of char/indep
imports a module of char/ (the characteriser, its Liberty reader and writer, the older
re-simulation checks) or of char/sensor; from flow/ it takes only the entry guard and the
kit's place. A module planted with such an import is caught."""
import ast
import os

from _verdict import INDEP, ROOT, check, done

CHAR = os.path.join(ROOT, 'char')
FLOW_ALLOWED = {'entry', 'kit'}


def modules_in(folder):
    return {f[:-3] for f in os.listdir(folder) if f.endswith('.py')}


OWN = modules_in(INDEP)
FOREIGN = (modules_in(CHAR) | {'sensor'} | modules_in(os.path.join(ROOT, 'flow'))) - OWN - FLOW_ALLOWED


def imports(source):
    names = set()
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            names |= {n.name.split('.')[0] for n in node.names}
        elif isinstance(node, ast.ImportFrom) and node.module:
            names.add(node.module.split('.')[0])
        elif isinstance(node, ast.Call) and getattr(node.func, 'id', '') == '__import__':
            names |= {a.value.split('.')[0] for a in node.args if isinstance(a, ast.Constant)}
    return names


def foreign(source):
    return sorted(imports(source) & FOREIGN)


check(len(OWN) >= 10, 'char/indep holds the check (%d modules)' % len(OWN))
check({'common', 'characterize', 'seq_characterize', 'liberty_writer', 'liberty_parse'} <= FOREIGN,
      "the characteriser's modules count as foreign")
for name in sorted(OWN):
    with open(os.path.join(INDEP, name + '.py')) as f:
        bad = foreign(f.read())
    check(not bad, '%s imports no characteriser code%s' % (name, (': ' + ', '.join(bad)) if bad else ''))
# planted: each way of importing the characteriser is caught
for planted in ('import common as C', 'from characterize import run_timing_job',
                'import liberty_parse', "seq = __import__('seq_characterize')"):
    check(foreign(planted), 'planted "%s" is caught' % planted)
done()
