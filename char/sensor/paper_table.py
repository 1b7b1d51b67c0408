"""Read Table 1 of the reference paper (docs/references/bastos2012_sibbics.txt) at run time,
so reports can set our calibration beside the paper's shape without restating its numbers
in the repository. Returns the SIBBICS rows: {('n'|'p', 'ymin'|'ymax'): [Y for X = 1..]}."""
import os
import re

REF = os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', '..', 'docs', 'references',
                   'bastos2012_sibbics.txt')


def sibbics(path=REF):
    lines = open(path, encoding='utf-8').read().splitlines()
    start = next(i for i, ln in enumerate(lines) if ln.startswith('SIBBICS'))
    out, side = {}, None
    for ln in lines[start:start + 4]:
        cells = [c.strip() for c in ln.split('\t')]
        if 'NMOS' in cells:
            side = 'n'
        elif 'PMOS' in cells:
            side = 'p'
        kind = 'ymax' if '\\max' in ln else 'ymin'
        nums = [float(c) for c in cells if re.fullmatch(r'\d+(\.\d+)?', c)]
        out[(side, kind)] = nums
    if len(out) != 4 or any(len(v) < 10 for v in out.values()):
        raise ValueError('Table 1 not found in %s' % path)
    return out


if __name__ == '__main__':
    t = sibbics()
    print({k: len(v) for k, v in t.items()})
