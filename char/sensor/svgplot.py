"""A small hand-written SVG line plot (matplotlib is not installed here)."""
import math

COLORS = ['#1f77b4', '#d62728', '#2ca02c', '#9467bd', '#ff7f0e', '#8c564b']


def panel(x0, y0, w, h, title, series, xlab, ylab, logy=True, markers=()):
    """series: [(label, [(x, y)], color, dash)]; returns SVG elements (strings)."""
    pts = [p for _, s, _, _ in series for p in s if p[1] is not None and p[1] > 0]
    xs = [p[0] for p in pts]
    ys = [p[1] for p in pts] + [m[1] for m in markers]
    xmin, xmax = min(xs), max(xs)
    f = (lambda v: math.log10(v)) if logy else (lambda v: v)
    ymin, ymax = f(min(ys)) - 0.05, f(max(ys)) + 0.05

    def X(v):
        return x0 + 50 + (v - xmin) / (xmax - xmin or 1) * (w - 70)

    def Y(v):
        return y0 + h - 35 - (f(v) - ymin) / (ymax - ymin or 1) * (h - 60)
    el = ['<rect x="%g" y="%g" width="%g" height="%g" fill="none" stroke="#999999"/>' % (x0, y0, w, h),
          '<text x="%g" y="%g" font-size="13" text-anchor="middle">%s</text>' % (x0 + w / 2, y0 + 16, title),
          '<text x="%g" y="%g" font-size="11" text-anchor="middle">%s</text>' % (x0 + w / 2, y0 + h - 5, xlab),
          '<text x="%g" y="%g" font-size="11" transform="rotate(-90 %g %g)" text-anchor="middle">%s</text>'
          % (x0 + 12, y0 + h / 2, x0 + 12, y0 + h / 2, ylab)]
    for v in sorted(set(xs)):
        el.append('<text x="%g" y="%g" font-size="9" text-anchor="middle">%g</text>' % (X(v), y0 + h - 22, v))
    lo, hi = (10 ** ymin, 10 ** ymax) if logy else (ymin, ymax)
    ticks = [t for t in (0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 50, 100) if lo <= t <= hi] if logy else []
    for t in ticks:
        el.append('<line x1="%g" x2="%g" y1="%g" y2="%g" stroke="#dddddd"/>' % (x0 + 50, x0 + w - 20, Y(t), Y(t)))
        el.append('<text x="%g" y="%g" font-size="9" text-anchor="end">%g</text>' % (x0 + 46, Y(t) + 3, t))
    for k, (label, s, color, dash) in enumerate(series):
        s = [p for p in s if p[1] is not None and p[1] > 0]
        if s:
            d = ' '.join('%.1f,%.1f' % (X(a), Y(b)) for a, b in s)
            el.append('<polyline points="%s" fill="none" stroke="%s" stroke-width="1.6"%s/>'
                      % (d, color, ' stroke-dasharray="5,3"' if dash else ''))
        ly = y0 + 30 + 13 * k
        el.append('<line x1="%g" x2="%g" y1="%g" y2="%g" stroke="%s"%s/>'
                  % (x0 + w - 190, x0 + w - 170, ly, ly, color, ' stroke-dasharray="5,3"' if dash else ''))
        el.append('<text x="%g" y="%g" font-size="10">%s</text>' % (x0 + w - 166, ly + 3, label))
    for mx, my, ml in markers:
        el.append('<circle cx="%.1f" cy="%.1f" r="4" fill="black"/>' % (X(mx), Y(my)))
        el.append('<text x="%.1f" y="%.1f" font-size="10">%s</text>' % (X(mx) + 6, Y(my) - 6, ml))
    return el


def document(w, h, elements):
    return ('<svg xmlns="http://www.w3.org/2000/svg" width="%d" height="%d" font-family="sans-serif">\n'
            % (w, h) + '\n'.join(elements) + '\n</svg>\n')
