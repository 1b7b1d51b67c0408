"""Every place a cell can take against the routing tracks: its phase classes, and a floorplan
that holds each class once.

A cell's pins meet the tracks at an offset that depends on where it sits. Sites repeat against
the vertical tracks every lcm(site width, x pitches) and rows against the horizontal tracks every
lcm(row height, y pitches): with the ihp-sg13g2 platform's tracks (x pitches 0.48 and 0.42, y
pitches 0.48 and 0.42; site 0.48 x 3.78) that is 7 x-phases and 8 y-phases. A LEF macro with
SYMMETRY X Y may be placed R0, MX, MY or R180 (detailed placement mirrors cells), so a cell has
7 x 8 x 4 classes; the router's pattern at one class holds at every place of that class.
"""
import math
import re
from fractions import Fraction

from pin_access_run import Placement

# Pins are Metal1; the router reaches them by Via1 from Metal2 and stacks on to Metal3 and
# Metal4, so these layers' tracks decide whether a pin is reachable. Metal5 and the top metals
# are far coarser and never touch a cell's pins.
ACCESS_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4")
ORIENTS = ("R0", "MX", "MY", "R180")
# Empty sites beside an instance and empty rows between instance rows: each instance alone.
GAP_SITES = 4
GAP_ROWS = 2


def um(v):
    return Fraction(str(v))


def read_tracks(text):
    """{layer: (x_offset, x_pitch, y_offset, y_pitch)} in um from make_tracks lines."""
    out = {}
    for m in re.finditer(r"make_tracks (\S+)((?: -[xy]_(?:offset|pitch) [\d.]+)+)", text):
        opts = dict(re.findall(r"-(\w+) ([\d.]+)", m.group(2)))
        out[m.group(1)] = tuple(um(opts[k]) for k in ("x_offset", "x_pitch", "y_offset",
                                                      "y_pitch"))
    return out


def read_site(lef_text, name="CoreSite"):
    m = re.search(r"^SITE %s\n.*?SIZE ([\d.]+) BY ([\d.]+)" % name, lef_text, re.S | re.M)
    if not m:
        raise ValueError("no SITE %s in the LEF" % name)
    return um(m.group(1)), um(m.group(2))


def _lcm(a, b):
    """Least common multiple of two positive Fractions."""
    g = Fraction(math.gcd(a.numerator * b.denominator, b.numerator * a.denominator),
                 a.denominator * b.denominator)
    return a * b / g


def periods(tracks, site):
    """(x classes, y classes): sites until the x pattern of every access layer repeats, and
    rows until the y pattern does."""
    missing = [layer for layer in ACCESS_LAYERS if layer not in tracks]
    if missing:
        raise ValueError("the tracks file makes no tracks on %s" % ", ".join(missing))
    px, py = site
    for layer in ACCESS_LAYERS:
        _, xp, _, yp = tracks[layer]
        px, py = _lcm(px, xp), _lcm(py, yp)
    return int(px / site[0]), int(py / site[1])


def phase(v, offset, pitch):
    """Where v sits against tracks at offset + k * pitch, as a Fraction in [0, pitch)."""
    return (v - offset) % pitch


def phase_class(x, y, tracks):
    """The tuple of offsets of a point against every access layer's x and y tracks."""
    return tuple((phase(x, t[0], t[1]), phase(y, t[2], t[3]))
                 for t in (tracks[layer] for layer in ACCESS_LAYERS))


def grid(macros, tracks, site, core_origin):
    """Placements holding every (cell, orientation, x-class, y-class) once, and the core's
    upper-right corner. Columns of one cell step to the next x class; instance rows are
    GAP_ROWS apart and step through the y classes once per orientation."""
    sw, rh = site
    nx, ny = periods(tracks, site)
    x0, y0 = core_origin
    if (x0 / sw).denominator != 1 or (y0 / rh).denominator != 1:
        raise ValueError("the core origin must lie on the site grid from the die origin")
    stride = GAP_ROWS + 1
    if math.gcd(stride, ny) != 1:
        raise ValueError("a row stride of %d does not visit all %d y classes" % (stride, ny))
    rows = [y0 + rh * stride * m for m in range(ny * len(ORIENTS))]
    out, cursor = [], 0
    for cell, (width, _, _) in sorted(macros.items()):
        w_sites = int(um(width) / sw)
        for k in range(nx):
            site_n = cursor + (k - cursor) % nx  # the first free site of x class k
            x = x0 + sw * site_n
            for m, y in enumerate(rows):
                out.append(Placement("p%d" % len(out), cell, ORIENTS[m // ny], x, y))
            cursor = site_n + w_sites + GAP_SITES
    top = (x0 + sw * cursor, rows[-1] + rh)
    return out, top


def classes(placements, tracks):
    """{(cell, orient, phase class): [placement names]}: every class the placements cover."""
    out = {}
    for p in placements:
        out.setdefault((p.cell, p.orient, phase_class(p.x, p.y, tracks)), []).append(p.name)
    return out


def require_every_class(placements, macros, tracks, site):
    """Refuse a set of placements that misses a (cell, orientation, phase class) or holds one
    twice: a sweep is only as good as its coverage."""
    nx, ny = periods(tracks, site)
    want = len(macros) * nx * ny * len(ORIENTS)
    got = classes(placements, tracks)
    twice = sum(len(v) > 1 for v in got.values())
    if len(got) != want or twice:
        raise RuntimeError("the placements hold %d of the %d classes of %d cells (%d twice)"
                           % (len(got), want, len(macros), twice))
