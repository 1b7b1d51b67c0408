"""Read a GDS written by yabis_geom with KLayout and compare it with the JSON the C++
test wrote from the same Library. Usage: klayout_readback.py file.gds expected.json
Exit 0 when everything matches, 1 otherwise (each mismatch is printed)."""
import json
import sys

import klayout.db as db

errors = []


def check(ok, msg):
    if not ok:
        errors.append(msg)


def canon(pts):
    """Polygon as a comparable tuple: no closing point, counter-clockwise, starting at the
    smallest point. KLayout normalises orientation and start point on read."""
    pts = [tuple(p) for p in pts]
    if len(pts) > 1 and pts[0] == pts[-1]:
        pts.pop()
    area2 = sum(pts[i][0] * pts[(i + 1) % len(pts)][1] - pts[(i + 1) % len(pts)][0] * pts[i][1]
                for i in range(len(pts)))
    if area2 < 0:
        pts.reverse()
    k = pts.index(min(pts))
    return tuple(pts[k:] + pts[:k])


def poly_points(poly):
    return [(p.x, p.y) for p in poly.each_point_hull()]


def layer_index(layout, key):
    lay, dt = (int(v) for v in key.split("/"))
    return layout.find_layer(lay, dt)


def shapes_on(layout, cell, key):
    li = layer_index(layout, key)
    if li is None:
        return []
    return sorted(canon(poly_points(s.polygon)) for s in cell.shapes(li).each()
                  if s.is_polygon() or s.is_box())


def texts_on(layout, cell, key):
    li = layer_index(layout, key)
    if li is None:
        return []
    return [(key, s.text.string, s.text.trans.disp.x, s.text.trans.disp.y)
            for s in cell.shapes(li).each() if s.is_text()]


def inst_tuple(inst):
    t = inst.cell_inst.trans
    cols, rows, cp, rp = 1, 1, 0, 0
    if inst.is_regular_array():
        # KLayout may swap GDS's column/row axes into its a/b; sort them back by direction.
        # A vector with count 1 is meaningless (often zero), so it only fills the free slot.
        col = row = None
        spare = []
        for v, n in ((inst.a, inst.na), (inst.b, inst.nb)):
            if n > 1 and v.y == 0 and col is None:
                col = (n, v.x)
            elif n > 1 and v.x == 0 and row is None:
                row = (n, v.y)
            elif n == 1:
                spare.append((1, 0))
            else:
                check(False, f"array lattice {v}*{n} not along x or y")
        col = col or (spare.pop() if spare else (1, 0))
        row = row or (spare.pop() if spare else (1, 0))
        cols, cp = col
        rows, rp = row
    return (inst.cell.name, t.is_mirror(), t.angle, t.disp.x, t.disp.y, cols, rows, cp, rp)


def main(gds, expected_path):
    with open(expected_path) as f:
        exp = json.load(f)
    layout = db.Layout()
    layout.read(gds)

    check(abs(layout.dbu - exp["dbu"]) < 1e-12, f"dbu {layout.dbu} != {exp['dbu']}")
    names = sorted(c.name for c in layout.each_cell())
    check(names == sorted(exp["cells"]), f"cells {names} != {sorted(exp['cells'])}")
    try:
        libname = layout.meta_info_value("libname")
        check(libname in (None, exp["libname"]), f"libname {libname}")
    except AttributeError:
        pass

    for name, ec in exp["cells"].items():
        cell = layout.cell(name)
        if cell is None:
            continue
        for key, polys in ec["shapes"].items():
            got = shapes_on(layout, cell, key)
            want = sorted(canon(p) for p in polys)
            check(len(got) == len(want), f"{name} {key}: {len(got)} shapes, want {len(want)}")
            check(got == want, f"{name} {key}: polygons differ\n  got  {got}\n  want {want}")
        keys = {t[0] for t in ec["texts"]}
        got_t = sorted(t for key in keys for t in texts_on(layout, cell, key))
        want_t = sorted(tuple(t) for t in ec["texts"])
        check(got_t == want_t, f"{name}: texts {got_t} != {want_t}")
        got_i = sorted(inst_tuple(i) for i in cell.each_inst())
        want_i = sorted((i["cell"], i["mirror"], i["rot"], i["x"], i["y"], i["cols"], i["rows"],
                         i["col_pitch"], i["row_pitch"]) for i in ec["insts"])
        check(got_i == want_i, f"{name}: instances\n  got  {got_i}\n  want {want_i}")

    # Flattened through every orientation, nesting level and array element.
    top = layout.cell(exp["top"])
    for key, polys in exp["flat"].items():
        li = layer_index(layout, key)
        got = []
        if li is not None:
            it = top.begin_shapes_rec(li)
            while not it.at_end():
                shape = it.shape()
                if shape.is_polygon() or shape.is_box():
                    got.append(canon(poly_points(shape.polygon.transformed(it.trans()))))
                it.next()
        got.sort()
        want = sorted(canon(p) for p in polys)
        check(got == want, f"flat {key}: {len(got)} vs {len(want)} polygons differ\n"
                           f"  got  {got}\n  want {want}")
    for key, texts in exp["flat_texts"].items():
        li = layer_index(layout, key)
        got = []
        if li is not None:
            it = top.begin_shapes_rec(li)
            while not it.at_end():
                shape = it.shape()
                if shape.is_text():
                    t = shape.text.transformed(it.trans())
                    got.append((key, t.string, t.trans.disp.x, t.trans.disp.y))
                it.next()
        got.sort()
        want = sorted(tuple(t) for t in texts)
        check(got == want, f"flat texts {key}:\n  got  {got}\n  want {want}")

    box = db.Box()
    for key in exp["flat"]:
        li = layer_index(layout, key)
        if li is not None:
            box += top.bbox_per_layer(li)
    got_b = [box.left, box.bottom, box.right, box.top]
    check(got_b == exp["bbox"], f"bbox {got_b} != {exp['bbox']}")

    for e in errors:
        print("klayout_readback: " + e, file=sys.stderr)
    print(f"klayout_readback: {len(errors)} mismatch(es), {len(names)} cells checked")
    return 1 if errors else 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    sys.exit(main(sys.argv[1], sys.argv[2]))
