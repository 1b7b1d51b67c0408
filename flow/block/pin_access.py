#!/usr/bin/env python3
"""Where can a Via1 land on each Metal1 signal pin of a LEF macro?

Diagnostic for the routed block (DRT-0073 "No access point"): for every Metal1 signal pin,
sweep Via1 positions (5 nm grid) for both Metal1 landings of the kit's Via1 (0.29 x 0.21 and
0.21 x 0.29, cut 0.19) and keep those whose Metal1 landing keeps M1.b = 0.18 um from every
shape of another pin and from every OBS shape (the router cannot tell an OBS's net, so an OBS
touching the pin blocks it too). Prints the feasible x/y window per pin and whether the pin
centre is feasible. Shapes of neighbouring cells are not considered.
Usage: pin_access.py LEF [MACRO ...]
"""
import re
import sys

M1_SPACE = 0.18
PADS = {"Via1_XY/XX": (0.29, 0.21), "Via1_YX/YY": (0.21, 0.29)}
CUT = 0.19


def parse(path):
    macros, cur, pin, layer, section = {}, None, None, None, None
    for line in open(path):
        t = line.split()
        if not t:
            continue
        if t[0] == "MACRO":
            cur = {"pins": {}, "obs": [], "use": {}}
            macros[t[1]] = cur
        elif cur is None:
            continue
        elif t[0] == "PIN":
            pin, section = t[1], "pin"
            cur["pins"][pin] = []
        elif t[0] == "USE" and section == "pin":
            cur["use"][pin] = t[1]
        elif t[0] == "OBS":
            section = "obs"
        elif t[0] == "LAYER":
            layer = t[1]
        elif t[0] == "RECT" and layer == "Metal1":
            r = tuple(float(v) for v in t[1:5])
            (cur["pins"][pin] if section == "pin" else cur["obs"]).append(r)
        elif t[0] == "END" and len(t) > 1 and t[1] == pin:
            section = None
    return macros


def gap(a, b):
    dx = max(b[0] - a[2], a[0] - b[2], 0.0)
    dy = max(b[1] - a[3], a[1] - b[3], 0.0)
    return (dx * dx + dy * dy) ** 0.5


def check(macro):
    out = []
    for name, rects in macro["pins"].items():
        if macro["use"].get(name) in ("POWER", "GROUND") or not rects:
            continue
        others = [r for p, rs in macro["pins"].items() if p != name for r in rs] + macro["obs"]
        touching = [o for o in macro["obs"] if any(gap(o, r) < M1_SPACE for r in rects)]
        feas = []
        for vname, (w, h) in PADS.items():
            for r in rects:
                x = r[0] - w / 2
                while x <= r[2] + w / 2 + 1e-9:
                    y = r[1] - h / 2
                    while y <= r[3] + h / 2 + 1e-9:
                        # the cut must sit on the pin itself
                        if (x - CUT / 2 >= r[0] - 1e-9 and x + CUT / 2 <= r[2] + 1e-9 or w / 2 >= CUT / 2) \
                                and r[0] <= x <= r[2] and r[1] <= y <= r[3]:
                            pad = (x - w / 2, y - h / 2, x + w / 2, y + h / 2)
                            if all(gap(pad, o) >= M1_SPACE - 1e-9 for o in others):
                                feas.append((vname, round(x, 3), round(y, 3)))
                        y += 0.005
                    x += 0.005
        cx = [round((r[0] + r[2]) / 2, 3) for r in rects]
        out.append((name, rects, touching, feas, cx))
    return out


def main():
    macros = parse(sys.argv[1])
    names = sys.argv[2:] or sorted(macros)
    bad = 0
    for m in names:
        for name, rects, touching, feas, cx in check(macros[m]):
            xs = sorted({f[1] for f in feas})
            centre_ok = any(abs(f[1] - c) < 0.003 for f in feas for c in cx)
            # a pin is at risk when no Via1 fits at all, or not at its centre line (the router
            # then needs an off-track position inside a narrow window: DRT-0073 in practice)
            flag = "OK " if feas and centre_ok else "BAD"
            if flag == "BAD":
                bad += 1
            win = "none" if not xs else "%.3f..%.3f" % (xs[0], xs[-1])
            print("%s %s %s: pin x %s, Via1 x window %s, centre %s%s" % (
                flag, m, name, "/".join("%.3f..%.3f" % (r[0], r[2]) for r in rects), win,
                "ok" if centre_ok else "blocked",
                ("; OBS within 0.18 um: " + " ".join("(%.3f %.3f %.3f %.3f)" % o for o in touching))
                if touching and flag == "BAD" else ""))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
