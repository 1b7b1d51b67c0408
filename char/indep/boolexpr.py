"""Liberty boolean expressions (function, when) evaluated on a dict of pin values 0/1.

Operators by binding, loosest first: | and +; ^; & and * and juxtaposition (`A B`); prefix !
and postfix '; parentheses; the constants 0 and 1.  The independent check's own evaluator.
"""
import re

_TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!'&*|+^()])")


def tokens(expr):
    out, pos = [], 0
    expr = expr.strip()
    while pos < len(expr):
        m = _TOKEN.match(expr, pos)
        if not m:
            raise ValueError('bad boolean expression %r at %d' % (expr, pos))
        out.append(m.group(1))
        pos = m.end()
        while pos < len(expr) and expr[pos].isspace():
            pos += 1
    return out


def evaluate(expr, values):
    """Value (0 or 1) of expr; every pin name it uses must be in values."""
    toks = tokens(expr)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def atom():
        nonlocal pos
        tok = peek()
        if tok is None:
            raise ValueError('expression %r ends early' % expr)
        pos += 1
        if tok == '!':
            v = 1 - atom()
        elif tok == '(':
            v = either()
            if peek() != ')':
                raise ValueError('expression %r: missing )' % expr)
            pos += 1
        elif tok in ('0', '1'):
            v = int(tok)
        elif tok[0].isalpha() or tok[0] == '_':
            if tok not in values:
                raise KeyError('expression %r names %s, which has no value' % (expr, tok))
            v = int(bool(values[tok]))
        else:
            raise ValueError('expression %r: unexpected %r' % (expr, tok))
        while peek() == "'":
            pos += 1
            v = 1 - v
        return v

    def both():
        nonlocal pos
        v = atom()
        while True:
            tok = peek()
            if tok in ('&', '*'):
                pos += 1
                v &= atom()
            elif tok is not None and tok not in ('|', '+', '^', ')'):
                v &= atom()  # juxtaposition is AND
            else:
                return v

    def exclusive():
        nonlocal pos
        v = both()
        while peek() == '^':
            pos += 1
            v ^= both()
        return v

    def either():
        nonlocal pos
        v = exclusive()
        while peek() in ('|', '+'):
            pos += 1
            v |= exclusive()
        return v

    v = either()
    if pos != len(toks):
        raise ValueError('expression %r: trailing %r' % (expr, toks[pos]))
    return v


def names(expr):
    """The pin names an expression uses."""
    return sorted({t for t in tokens(expr) if t[0].isalpha() or t[0] == '_'})
