#!/usr/bin/env python3
"""Small Liberty (.lib) reader: enough for headers, cells, pins, timing and power tables.

Liberty is a tree of groups:  name (args) { statements }
with simple attributes        name : value ;
and complex attributes        name (args) ;

parse(text) -> Group (the top 'library' group).  Group fields:
  gtype, args, attrs (dict name -> value, last wins), complex (list of (name, args)),
  groups (list of Group), items (ordered statements, for walking).
Helpers: find(), table(), number lists.  Standard library only.
"""
import re
import sys

_TOKEN = re.compile(r'''
    (?P<ws>\s+|\\\n)                       # whitespace, line continuation
  | (?P<comment>/\*.*?\*/|//[^\n]*)         # comments
  | (?P<string>"(?:[^"\\]|\\.|\\\n)*")      # quoted string
  | (?P<punct>[{}();:,])
  | (?P<word>[^\s{}();:,"]+)                # identifiers, numbers, expressions
''', re.S | re.X)


class LibertyError(Exception):
    pass


def tokenize(text):
    pos = 0
    n = len(text)
    out = []
    append = out.append
    while pos < n:
        m = _TOKEN.match(text, pos)
        if not m:
            raise LibertyError('cannot tokenise at offset %d: %r' % (pos, text[pos:pos + 40]))
        pos = m.end()
        kind = m.lastgroup
        if kind in ('ws', 'comment'):
            continue
        val = m.group(kind)
        if kind == 'string':
            val = ('S', val[1:-1].replace('\\\n', ''))
        elif kind == 'punct':
            val = ('P', val)
        else:
            val = ('W', val)
        append(val)
    return out


class Group:
    __slots__ = ('gtype', 'args', 'attrs', 'complex', 'groups', 'items')

    def __init__(self, gtype, args):
        self.gtype = gtype
        self.args = args
        self.attrs = {}
        self.complex = []
        self.groups = []
        self.items = []

    @property
    def name(self):
        return self.args[0] if self.args else ''

    def sub(self, gtype, name=None):
        """All child groups of a type (optionally with a given first argument)."""
        return [g for g in self.groups
                if g.gtype == gtype and (name is None or g.name == name)]

    def one(self, gtype, name=None):
        lst = self.sub(gtype, name)
        return lst[0] if lst else None

    def get_complex(self, name):
        return [a for (n, a) in self.complex if n == name]

    def __repr__(self):
        return 'Group(%s %r)' % (self.gtype, self.args)


def _parse_args(toks, i):
    # toks[i] is '('; returns (args, index after ')')
    args = []
    i += 1
    cur = []
    while True:
        t = toks[i]
        if t == ('P', ')'):
            if cur:
                args.append(' '.join(cur))
            return args, i + 1
        if t == ('P', ','):
            args.append(' '.join(cur))
            cur = []
        else:
            cur.append(t[1])
        i += 1


def parse(text):
    toks = tokenize(text)
    root = Group('<root>', [])
    stack = [root]
    i = 0
    n = len(toks)
    while i < n:
        t = toks[i]
        if t == ('P', '}'):
            stack.pop()
            i += 1
            if i < n and toks[i] == ('P', ';'):
                i += 1
            continue
        if t[0] not in ('W', 'S'):
            raise LibertyError('unexpected token %r (token %d)' % (t, i))
        name = t[1]
        nxt = toks[i + 1]
        if nxt == ('P', ':'):
            # simple attribute: value runs to ';' (or to newline-less next statement)
            j = i + 2
            vals = []
            while j < n and toks[j] not in (('P', ';'), ('P', '}')):
                vals.append(toks[j][1])
                j += 1
            value = ' '.join(vals)
            g = stack[-1]
            g.attrs[name] = value
            g.items.append(('attr', name, value))
            i = j + 1 if j < n and toks[j] == ('P', ';') else j
        elif nxt == ('P', '('):
            args, j = _parse_args(toks, i + 1)
            if j < n and toks[j] == ('P', '{'):
                grp = Group(name, args)
                stack[-1].groups.append(grp)
                stack[-1].items.append(('group', grp))
                stack.append(grp)
                i = j + 1
            else:
                stack[-1].complex.append((name, args))
                stack[-1].items.append(('complex', name, args))
                i = j + 1 if j < n and toks[j] == ('P', ';') else j
        else:
            raise LibertyError('unexpected %r after %r' % (nxt, name))
    libs = root.sub('library')
    if not libs:
        raise LibertyError('no library group')
    return libs[0]


def parse_file(path):
    with open(path) as f:
        return parse(f.read())


def numbers(s):
    """'0.1, 0.2' -> [0.1, 0.2]"""
    return [float(x) for x in s.replace('"', '').replace(',', ' ').split()]


def table(grp):
    """A timing/power table group -> (index_1, index_2, values as list of rows)."""
    i1 = grp.get_complex('index_1')
    i2 = grp.get_complex('index_2')
    vals = grp.get_complex('values')
    idx1 = numbers(i1[0][0]) if i1 else []
    idx2 = numbers(i2[0][0]) if i2 else []
    rows = [numbers(r) for r in vals[0]] if vals else []
    return idx1, idx2, rows


def template(lib, name):
    for g in lib.groups:
        if g.gtype in ('lu_table_template', 'power_lut_template') and g.name == name:
            return g
    return None


def fnum(s):
    return float(str(s).strip().strip('"'))


if __name__ == '__main__':
    lib = parse_file(sys.argv[1])
    cells = lib.sub('cell')
    print('library %s: %d cells' % (lib.name, len(cells)))
    for c in cells[:int(sys.argv[2]) if len(sys.argv) > 2 else 5]:
        print(' ', c.name, c.attrs.get('area'), [p.name for p in c.sub('pin')])
