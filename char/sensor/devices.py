"""Device list of a hand-written sensor netlist (SPICE X-lines or CDL M-lines).

Expressions {X*0.15u} are evaluated with the given X and Y; sizes come back in um.
Used by the CDL-twin check and the area estimate.
"""
import re

_SI = {'u': 1.0, 'n': 1e-3, 'p': 1e-6, 'm': 1e3}


def _um(v, params):
    v = v.strip()
    if v.startswith('{') and v.endswith('}'):
        expr = v[1:-1]
        expr = re.sub(r'(\d+(?:\.\d*)?)u\b', r'(\1)', expr)     # um literal inside an expression
        return float(eval(expr, {'__builtins__': {}}, dict(params)))
    m = re.fullmatch(r'([0-9.eE+-]+)([unpm]?)', v)
    if not m:
        raise ValueError('size %r' % v)
    num = float(m.group(1))
    return num * _SI[m.group(2)] if m.group(2) else num * 1e6    # bare number = metres


def read(path, subckt, X=None, Y=None):
    """[(name, model, d, g, s, b, W_um, L_um)] of the devices of subckt, in file order."""
    lines, out, inside = [], [], False
    for ln in open(path):
        ln = ln.rstrip('\n')
        if ln.startswith('+') and lines:
            lines[-1] += ' ' + ln[1:]
        else:
            lines.append(ln)
    params = {}
    for ln in lines:
        w = ln.split()
        if not w or w[0].startswith('*'):
            continue
        if w[0].lower() == '.subckt':
            inside = w[1].lower() == subckt.lower()
            if inside:
                params = {k: float(v) for k, v in (p.split('=') for p in w[2:] if '=' in p)}
                if X is not None:
                    params['X'] = X
                if Y is not None:
                    params['Y'] = Y
            continue
        if w[0].lower() == '.ends':
            inside = False
            continue
        if inside and w[0][0].upper() in 'XM':
            kv = {k.lower(): v for k, v in (p.split('=', 1) for p in w[6:] if '=' in p)}
            name = w[0][1:] if w[0][0].upper() == 'X' else w[0]
            out.append((name.upper(), w[5], w[1], w[2], w[3], w[4],
                        _um(kv['w'], params), _um(kv['l'], params)))
    if not out:
        raise ValueError('no devices in %s of %s' % (subckt, path))
    return out


def area_um2(devs):
    """Footprint estimate of a device list: (L + 0.78) x (W + 0.36) um^2 per device.

    0.78 = two source/drain strips with contacts (gate-to-contact 0.11 + contact 0.16 +
    enclosure 0.07, each side, plus gate spacing share); 0.36 = poly end caps (2 x 0.18).
    Wiring and well spacing are not counted: the same formula is applied to the block, so
    the ratio compares like with like until the layout replaces it.
    """
    return sum((d[7] + 0.78) * (d[6] + 0.36) for d in devs)
