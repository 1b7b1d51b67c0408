"""A Liberty reader of the independent check's own (it shares no code with the characteriser).

read(path) -> Group: the `library` group. A Group has `kind`, `args` (the words between its
parentheses), `attrs` (simple attributes, `name : value ;`, quotes removed), `complex`
(`name (a, b) ;`, a list of words per name, quotes removed) and `groups` (nested, in order).
Tables: Group.table(kind) -> (index_1, index_2, values) as lists of floats.
"""
import re

# Tokens: a quoted string, a punctuation mark, or a bare word (numbers, names, expressions).
_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+')


class Group:
    def __init__(self, kind, args):
        self.kind, self.args = kind, args
        self.attrs, self.complex, self.groups = {}, {}, []

    @property
    def name(self):
        return self.args[0] if self.args else ''

    def all(self, kind):
        return [g for g in self.groups if g.kind == kind]

    def find(self, kind, name=None):
        """The first nested group of that kind (and name), or None."""
        for g in self.groups:
            if g.kind == kind and (name is None or g.name == name):
                return g
        return None

    def number(self, attr):
        return float(self.attrs[attr])

    def table(self, kind):
        g = self.find(kind)
        if g is None:
            return None
        return (numbers(g.complex.get('index_1', [])), numbers(g.complex.get('index_2', [])),
                [numbers([row]) for row in g.complex['values']])


def numbers(words):
    """'0.1, 0.2' strings (one or several) -> floats."""
    out = []
    for w in words:
        out += [float(x) for x in w.replace(',', ' ').split()]
    return out


def _unquote(tok):
    return tok[1:-1] if tok.startswith('"') else tok


def _tokens(text):
    text = re.sub(r'/\*.*?\*/', ' ', text, flags=re.S).replace('\\\n', ' ')
    return _TOKEN.findall(text)


def parse(text):
    toks = _tokens(text)
    pos = 0

    def take(expect=None):
        nonlocal pos
        tok = toks[pos]
        if expect is not None and tok != expect:
            raise ValueError('Liberty: expected %r, found %r near token %d' % (expect, tok, pos))
        pos += 1
        return tok

    def body(group):
        while toks[pos] != '}':
            word = take()
            if toks[pos] == ':':
                take(':')
                value = []
                while toks[pos] != ';':
                    value.append(_unquote(take()))
                take(';')
                group.attrs[word] = ' '.join(value)
                continue
            take('(')
            args = []
            while toks[pos] != ')':
                tok = take()
                if tok != ',':
                    args.append(_unquote(tok))
            take(')')
            if toks[pos] == '{':
                take('{')
                sub = Group(word, args)
                body(sub)
                take('}')
                group.groups.append(sub)
            else:
                if toks[pos] == ';':
                    take(';')
                group.complex[word] = args

    top = Group('', [])
    toks.append('}')
    body(top)
    if len(top.groups) != 1 or top.groups[0].kind != 'library':
        raise ValueError('Liberty: not one library group')
    return top.groups[0]


def read(path):
    with open(path) as f:
        return parse(f.read())
